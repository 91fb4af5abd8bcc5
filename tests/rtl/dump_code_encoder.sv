`timescale 1ns / 1ps

// Prints the fine thermometers of code_encoder for every code, one line a code.
module dump_code_encoder;
    logic [7:0]   fine;
    logic [127:0] dcv;
    logic [127:0] itp;
    logic [15:0]  en;

    code_encoder encoder (.fine(fine), .coarse(4'd0), .dcv(dcv), .itp(itp), .en(en));

    initial begin
        for (int code = 0; code < 256; code++) begin
            fine = 8'(code);
            #1 $display("%0d %b %b", code, dcv, itp);
        end
        $finish;
    end
endmodule
