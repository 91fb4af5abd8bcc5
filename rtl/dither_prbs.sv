`timescale 1ns / 1ps

// Dither bit for the TDC from a 15-bit maximal-length LFSR (x^15 + x^14 + 1),
// stepped once per reference cycle.
module dither_prbs (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic dith
);
    localparam logic [14:0] SEED = 15'h4A3D;

    logic [14:0] state;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SEED;
            dith  <= 1'b0;
        end else begin
            state <= {state[13:0], state[14] ^ state[13]};
            dith  <= enable & state[14];
        end
    end
endmodule
