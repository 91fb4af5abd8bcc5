`timescale 1ns / 1ps

// Turns the TDC's thermometer reading into the tap count D, the number of taps
// that FREF_B passed before CKR. Each bit is replaced by the majority of itself
// and its two neighbours, which removes single bubbles, and the corrected bits
// are counted by an adder tree padded with zeros to 256 leaves.
module tdc_decoder #(
    parameter int TAPS = 180
) (
    input  logic [TAPS-1:0] q,
    output logic [7:0]      taps
);
    localparam int LEAVES = 256;

    logic [TAPS+1:0]             padded;
    logic [LEAVES-1:0]           corrected;
    logic [2*LEAVES-2:0][8:0]    partial;

    // tap -1 counts as passed, tap TAPS as not reached
    assign padded = {1'b0, q, 1'b1};

    always_comb begin
        corrected = '0;
        for (int i = 0; i < TAPS; i++)
            corrected[i] = (padded[i] & padded[i + 1]) | (padded[i + 1] & padded[i + 2])
                         | (padded[i] & padded[i + 2]);
    end

    // heap-ordered adder tree, leaves at LEAVES - 1 to 2 LEAVES - 2
    always_comb begin
        for (int i = 0; i < LEAVES; i++)
            partial[LEAVES - 1 + i] = {8'd0, corrected[i]};
        for (int node = LEAVES - 2; node >= 0; node--)
            partial[node] = partial[2 * node + 1] + partial[2 * node + 2];
    end

    // TAPS stays below 256, so the count fits 8 bits
    assign taps = partial[0][7:0];
endmodule
