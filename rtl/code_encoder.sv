`timescale 1ns / 1ps

// Thermometer codes for the fine stage and the coarse gate enables. Codes
// above 128 keep every varactor on and move interpolator legs from A to B.
module code_encoder (
    input  logic [7:0]   fine,
    input  logic [3:0]   coarse,
    output logic [127:0] dcv,
    output logic [127:0] itp,
    output logic [15:0]  en
);
    always_comb begin
        for (int i = 0; i < 128; i++) begin
            dcv[i] = fine > 8'(i);
            itp[i] = fine > 8'(128 + i);
        end
        for (int i = 0; i < 16; i++)
            en[i] = 4'(i) <= coarse;
    end
endmodule
