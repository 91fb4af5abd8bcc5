`timescale 1ns / 1ps

module tb_code_encoder;
    logic [7:0]   fine;
    logic [3:0]   coarse;
    logic [127:0] dcv;
    logic [127:0] itp;
    logic [15:0]  en;
    int           errors = 0;
    int           codes[6] = '{0, 1, 127, 128, 129, 255};

    code_encoder dut (.fine(fine), .coarse(coarse), .dcv(dcv), .itp(itp), .en(en));

    function automatic logic [127:0] thermometer(int ones);
        logic [127:0] value = '0;
        for (int i = 0; i < ones && i < 128; i++)
            value[i] = 1'b1;
        return value;
    endfunction

    initial begin
        coarse = 4'd0;
        foreach (codes[index]) begin
            fine = 8'(codes[index]);
            #1;
            if (dcv !== thermometer(codes[index])) begin
                $display("FAIL F=%0d: dcv %h", codes[index], dcv);
                errors++;
            end
            if (itp !== thermometer(codes[index] > 128 ? codes[index] - 128 : 0)) begin
                $display("FAIL F=%0d: itp %h", codes[index], itp);
                errors++;
            end
            if (itp[127] !== 1'b0) begin
                $display("FAIL F=%0d: itp127 set", codes[index]);
                errors++;
            end
        end

        for (int k = 0; k < 16; k++) begin
            coarse = 4'(k);
            #1;
            if (en !== 16'(thermometer(k + 1))) begin
                $display("FAIL K=%0d: en %b", k, en);
                errors++;
            end
        end

        if (errors == 0)
            $display("PASS tb_code_encoder");
        else
            $fatal(1, "tb_code_encoder: %0d mismatches", errors);
        $finish;
    end
endmodule
