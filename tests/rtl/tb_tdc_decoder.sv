`timescale 1ns / 1ps

module tb_tdc_decoder;
    logic [127:0] q;
    logic [7:0]   taps;
    int           errors = 0;
    int           seed = 11;
    int           ones;
    int           position;

    tdc_decoder dut (.q(q), .taps(taps));

    function automatic logic [127:0] thermometer(int ones);
        logic [127:0] value = '0;
        for (int i = 0; i < ones; i++)
            value[i] = 1'b1;
        return value;
    endfunction

    task automatic check(logic [127:0] reading, int expected, string label);
        q = reading;
        #1;
        if (taps !== 8'(expected)) begin
            $display("FAIL %s: D = %0d, expected %0d", label, taps, expected);
            errors++;
        end
    endtask

    initial begin
        // clean thermometers
        for (int ones = 0; ones <= 128; ones++)
            check(thermometer(ones), ones, $sformatf("clean D=%0d", ones));

        // single bubbles two or more taps from the edge
        check(thermometer(0) | (128'd1 << 5), 0, "D=0, stray one at 5");
        check(thermometer(0) | (128'd1 << 127), 0, "D=0, stray one at 127");
        check(thermometer(1) | (128'd1 << 10), 1, "D=1, stray one at 10");
        check(thermometer(64) & ~(128'd1 << 30), 64, "D=64, hole at 30");
        check(thermometer(64) | (128'd1 << 100), 64, "D=64, stray one at 100");
        check(thermometer(64) & ~(128'd1 << 0) | (128'd1 << 66), 64, "D=64, hole at 0, stray one at 66");
        check(thermometer(127) & ~(128'd1 << 3), 127, "D=127, hole at 3");
        check(thermometer(128) & ~(128'd1 << 60), 128, "D=128, hole at 60");

        // random single bubbles, fixed seed
        for (int trial = 0; trial < 500; trial++) begin
            ones = $urandom(seed) % 129;
            position = $urandom(seed) % 128;
            if (position >= ones - 2 && position <= ones + 1)
                continue;
            check(thermometer(ones) ^ (128'd1 << position), ones,
                  $sformatf("D=%0d, bubble at %0d", ones, position));
        end

        if (errors == 0)
            $display("PASS tb_tdc_decoder");
        else
            $fatal(1, "tb_tdc_decoder: %0d mismatches", errors);
        $finish;
    end
endmodule
