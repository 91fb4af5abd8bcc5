`timescale 1ns / 1ps

// First-order sigma-delta modulator on the fine code (8 integer and 12
// fractional bits). The carry of the fraction accumulator is added to the
// integer part once per reference cycle. While update is low the accumulator
// holds and the integer part is passed on alone, so the code stays static.
module sigma_delta (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        update,
    input  logic [19:0] fine_code,
    output logic [7:0]  code
);
    logic [11:0] accumulator;
    logic [12:0] fraction_sum;
    logic [8:0]  code_sum;

    assign fraction_sum = {1'b0, accumulator} + {1'b0, fine_code[11:0]};
    assign code_sum     = {1'b0, fine_code[19:12]} + {8'd0, update & fraction_sum[12]};
    assign code         = code_sum[8] ? 8'd255 : code_sum[7:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            accumulator <= '0;
        else if (update)
            accumulator <= fraction_sum[11:0];
    end
endmodule
