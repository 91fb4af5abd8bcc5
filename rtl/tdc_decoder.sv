`timescale 1ns / 1ps

// Turns the sense-amplifier reading into the tap count D (0 to 128). Each bit
// is replaced by the majority of itself and its two neighbours, which removes
// single bubbles, and the corrected bits are counted by an adder tree.
module tdc_decoder (
    input  logic [127:0] q,
    output logic [7:0]   taps
);
    logic [129:0] padded;
    logic [127:0] corrected;
    logic [254:0][7:0] partial;

    // tap -1 counts as passed, tap 128 as not reached
    assign padded = {1'b0, q, 1'b1};

    always_comb begin
        for (int i = 0; i < 128; i++)
            corrected[i] = (padded[i] & padded[i + 1]) | (padded[i + 1] & padded[i + 2])
                         | (padded[i] & padded[i + 2]);
    end

    // heap-ordered adder tree, leaves at 127 to 254
    always_comb begin
        for (int i = 0; i < 128; i++)
            partial[127 + i] = {7'd0, corrected[i]};
        for (int node = 126; node >= 0; node--)
            partial[node] = partial[2 * node + 1] + partial[2 * node + 2];
    end

    assign taps = partial[0];
endmodule
