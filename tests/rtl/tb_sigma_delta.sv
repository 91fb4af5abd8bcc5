`timescale 1ns / 1ps

module tb_sigma_delta;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        update = 1'b1;
    logic [19:0] fine_code;
    logic [7:0]  code;
    int          errors = 0;

    sigma_delta dut (.clk(clk), .rst_n(rst_n), .update(update), .fine_code(fine_code), .code(code));

    always #10 clk = ~clk;

    // Sums the code over 256 cycles. The mean must lie within 1/256 code of the
    // input, which is 4096 in units of 2^-12 code over the 256 cycles.
    task automatic check_average(logic [19:0] value);
        longint total = 0;
        longint difference;
        fine_code = value;
        for (int cycle = 0; cycle < 256; cycle++) begin
            @(negedge clk);
            total += code;
        end
        difference = total * 4096 - 256 * longint'(value);
        if (difference > 4096 || difference < -4096) begin
            $display("FAIL input %0d + %0d/4096: mean %f", value[19:12], value[11:0], real'(total) / 256.0);
            errors++;
        end
    endtask

    initial begin
        fine_code = '0;
        #25 rst_n = 1'b1;

        check_average({8'd100, 12'd2048});
        check_average({8'd37, 12'd1});
        check_average({8'd200, 12'd4095});
        check_average({8'd0, 12'd3});
        check_average({8'd128, 12'd1229});
        check_average({8'd127, 12'd4000});
        check_average({8'd254, 12'd4095});
        check_average({8'd255, 12'd0});
        check_average({8'd0, 12'd0});
        for (int trial = 0; trial < 20; trial++)
            check_average({8'(13 * trial + 5), 12'(977 * trial + 31)});

        // update low holds the accumulator and gives the integer part alone
        fine_code = {8'd90, 12'd4000};
        update = 1'b0;
        for (int cycle = 0; cycle < 8; cycle++) begin
            @(negedge clk);
            if (code !== 8'd90) begin
                $display("FAIL hold: code %0d, expected 90", code);
                errors++;
            end
        end

        if (errors == 0)
            $display("PASS tb_sigma_delta");
        else
            $fatal(1, "tb_sigma_delta: %0d mismatches", errors);
        $finish;
    end
endmodule
