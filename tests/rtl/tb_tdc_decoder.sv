`timescale 1ns / 1ps

module tb_tdc_decoder;
    localparam int TAPS = 180;

    logic [TAPS-1:0] q;
    logic [7:0]   taps;
    int           errors = 0;
    int           seed = 11;
    int           ones;
    int           position;

    tdc_decoder #(.TAPS(TAPS)) dut (.q(q), .taps(taps));

    function automatic logic [TAPS-1:0] thermometer(int ones);
        logic [TAPS-1:0] value = '0;
        for (int i = 0; i < ones; i++)
            value[i] = 1'b1;
        return value;
    endfunction

    task automatic check(logic [TAPS-1:0] reading, int expected, string label);
        q = reading;
        #1;
        if (taps !== 8'(expected)) begin
            $display("FAIL %s: D = %0d, expected %0d", label, taps, expected);
            errors++;
        end
    endtask

    initial begin
        // clean thermometers
        for (int ones = 0; ones <= TAPS; ones++)
            check(thermometer(ones), ones, $sformatf("clean D=%0d", ones));

        // single bubbles two or more taps from the edge
        check(thermometer(0) | (TAPS'(1) << 5), 0, "D=0, stray one at 5");
        check(thermometer(0) | (TAPS'(1) << (TAPS - 1)), 0, "D=0, stray one at the last tap");
        check(thermometer(1) | (TAPS'(1) << 10), 1, "D=1, stray one at 10");
        check(thermometer(64) & ~(TAPS'(1) << 30), 64, "D=64, hole at 30");
        check(thermometer(64) | (TAPS'(1) << 100), 64, "D=64, stray one at 100");
        check(thermometer(64) & ~(TAPS'(1) << 0) | (TAPS'(1) << 66), 64, "D=64, hole at 0, stray one at 66");
        check(thermometer(127) & ~(TAPS'(1) << 3), 127, "D=127, hole at 3");
        check(thermometer(128) & ~(TAPS'(1) << 60), 128, "D=128, hole at 60");
        check(thermometer(TAPS) & ~(TAPS'(1) << 150), TAPS, "D=TAPS, hole at 150");

        // random single bubbles, fixed seed
        for (int trial = 0; trial < 500; trial++) begin
            ones = $urandom(seed) % (TAPS + 1);
            position = $urandom(seed) % TAPS;
            if (position >= ones - 2 && position <= ones + 1)
                continue;
            check(thermometer(ones) ^ (TAPS'(1) << position), ones,
                  $sformatf("D=%0d, bubble at %0d", ones, position));
        end

        if (errors == 0)
            $display("PASS tb_tdc_decoder");
        else
            $fatal(1, "tb_tdc_decoder: %0d mismatches", errors);
        $finish;
    end
endmodule
