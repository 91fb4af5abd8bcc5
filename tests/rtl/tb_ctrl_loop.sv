`timescale 1ns / 1fs

// Cold start of ctrl around a behavioural DCO, divider, retime and TDC: band
// search, fine search, TV and KDCO, lock, standby and a wake with a 1 ns
// reference step, then a target beyond code 0 that must raise cal_fail.
module tb_ctrl_loop;
    localparam int TAPS = 180;

    // plant: period = base + K coarse + F fine, TDC tap of 25 ps
    real base_period = 1.5;
    real coarse_step = 0.18;
    real fine_step = 0.18 / 212.0;
    real tap_delay = 0.025;
    real reference_delay = 0.0;

    logic            fref_b = 1'b0;
    logic            ckr = 1'b0;
    logic            rst_n = 1'b1;
    logic [TAPS-1:0] q = '0;
    logic [6:0]      cnt;
    logic            reg_write = 1'b0;
    logic [3:0]      reg_address = '0;
    logic [31:0]     reg_wdata = '0;

    logic         run;
    logic [3:0]   sel;
    logic [15:0]  en;
    logic [127:0] dcv;
    logic [127:0] itp;
    logic [7:0]   fcode;
    logic         dith;
    logic [3:0]   n;
    logic         out_en;
    logic         lock;
    logic         lol;
    logic         cal_fail;
    logic [31:0]  reg_rdata;

    ctrl #(.TAPS(TAPS)) dut (.*);

    int errors = 0;
    int edge_index = 0;

    // reference with an adjustable delay for phase steps
    initial begin
        #5;
        forever begin
            #(reference_delay) fref_b = 1'b1;
            #10 fref_b = 1'b0;
            #(10 - reference_delay);
        end
    end

    // DCO, started a little after RUN rises and stopped by RUN low
    logic ckv = 1'b0;
    real  period_now;

    function automatic real dco_period(logic [3:0] coarse, logic [7:0] fine);
        return base_period + coarse * coarse_step + fine * fine_step;
    endfunction

    initial begin
        forever begin
            ckv = 1'b0;
            wait (run === 1'b1);
            #0.3;
            while (run === 1'b1) begin
                period_now = dco_period(sel, fcode);
                ckv = 1'b1;
                #(period_now / 2.0) ckv = 1'b0;
                #(period_now / 2.0);
            end
        end
    end

    // divider, held in reset while RUN is low
    logic [3:0] down;
    logic [2:0] wrap;

    always @(posedge ckv or negedge run) begin
        if (!run) begin
            down <= 4'd0;
            wrap <= 3'd0;
        end else if (down == 4'd0) begin
            down <= n - 4'd1;
            wrap <= wrap + 3'd1;
        end else begin
            down <= down - 4'd1;
        end
    end

    assign cnt = {wrap, down};

    // retime and TDC: CKR on the CKV fall after the first CKV rise past FREF_B
    function automatic logic [TAPS-1:0] thermometer(int ones);
        logic [TAPS-1:0] value = '0;
        for (int i = 0; i < ones && i < TAPS; i++)
            value[i] = 1'b1;
        return value;
    endfunction

    always @(posedge fref_b) begin : retime
        realtime start;
        int reading;
        start = $realtime;
        fork : capture
            begin
                @(posedge ckv);
                @(negedge ckv);
                reading = int'($floor(($realtime - start) / tap_delay)) - int'(dith);
                q = thermometer(reading);
                ckr = 1'b1;
                disable capture;
            end
            begin
                @(negedge fref_b);
                disable capture;
            end
        join
    end

    always @(negedge fref_b) begin
        #1 ckr = 1'b0;
    end

    // register access on the rising edge
    task automatic write_register(logic [3:0] address, logic [31:0] data);
        @(negedge fref_b);
        reg_write = 1'b1;
        reg_address = address;
        reg_wdata = data;
        @(posedge fref_b);
        #1 reg_write = 1'b0;
        reg_address = 4'd3;
    endtask

    // reads go through the register block's own read decode
    function automatic logic [31:0] read_register(logic [3:0] address);
        case (address)
            4'd3:    return {24'd0, dut.state, dut.cal_valid, cal_fail, lol, lock};
            4'd4:    return {28'd0, sel};
            4'd5:    return {12'd0, dut.fine_code};
            4'd6:    return {16'd0, dut.kdco_reg};
            4'd7:    return {16'd0, dut.tv_reg};
            default: return '0;
        endcase
    endfunction

    // R1 and R5: SEL changes only with RUN low on both sides, out_en low in calibration
    logic [3:0] sel_last = '0;
    logic       run_last = 1'b0;
    int         sel_changes = 0;

    always @(negedge rst_n) begin
        sel_last = '0;
        run_last = 1'b0;
    end

    always @(posedge fref_b) begin
        #2;
        edge_index++;
        if (sel !== sel_last) begin
            sel_changes++;
            if (run !== 1'b0 || run_last !== 1'b0) begin
                $display("FAIL edge %0d: SEL %0d -> %0d with RUN %b before, %b after", edge_index, sel_last, sel,
                         run_last, run);
                errors++;
            end
        end
        if (out_en === 1'b1 && dut.state >= 4'd1 && dut.state <= 4'd4) begin
            $display("FAIL edge %0d: out_en high in calibration state %0d", edge_index, dut.state);
            errors++;
        end
        sel_last = sel;
        run_last = run;
    end

    task automatic wait_lock(int limit, output int cycles);
        cycles = 0;
        while (lock !== 1'b1 && cycles < limit) begin
            @(posedge fref_b);
            cycles++;
        end
        #2;
    endtask

    task automatic check(string label, logic condition);
        if (!condition) begin
            $display("FAIL %s", label);
            errors++;
        end
    endtask

    int    cycles;
    int    coarse_expected;
    real   fine_expected;
    real   kdco_expected;
    real   tv_expected;
    real   kdco_read;
    real   tv_read;
    real   fine_read;
    int    worst_error;
    int    samples;
    int    wake_edge;
    int    out_edge;

    initial begin
        #1 rst_n = 1'b0;
        #3 rst_n = 1'b1;

        // N = 10: 2 ns target, band K = 2 with F near 165
        coarse_expected = int'($floor((2.0 - base_period - 21 * fine_step) / coarse_step));
        fine_expected = (2.0 - base_period - coarse_expected * coarse_step) / fine_step;
        kdco_expected = 100.0 * fine_step / 20.0 * 1048576.0;
        tv_expected = 2.0 / tap_delay * 256.0;

        write_register(4'd1, 32'd10);
        write_register(4'd0, 32'h0000_0009);   // start, dither
        wait_lock(1000, cycles);
        $display("cold start: lock after %0d cycles (%.2f us), %0d SEL changes", cycles, cycles * 0.02, sel_changes);
        check("cold start locks within 20 us", lock === 1'b1 && cycles < 1000);
        check("no cal_fail in cold start", cal_fail === 1'b0 && lol === 1'b0);

        kdco_read = real'(read_register(4'd6));
        tv_read = real'(read_register(4'd7));
        fine_read = real'(read_register(4'd5)) / 4096.0;
        $display("K = %0d (expected %0d), F = %.3f (expected %.3f)", read_register(4'd4), coarse_expected, fine_read,
                 fine_expected);
        $display("KDCO = %0.0f (expected %0.0f), TV = %0.0f (expected %0.0f), STATUS = %h", kdco_read, kdco_expected,
                 tv_read, tv_expected, read_register(4'd3));
        check("coarse code", read_register(4'd4) == 32'(coarse_expected));
        check("fine code within 2 codes", fine_read > fine_expected - 2.0 && fine_read < fine_expected + 2.0);
        check("KDCO within 10 %", kdco_read > 0.9 * kdco_expected && kdco_read < 1.1 * kdco_expected);
        check("TV within 3 %", tv_read > 0.97 * tv_expected && tv_read < 1.03 * tv_expected);
        check("STATUS: lock, cal_valid, state TRACK", read_register(4'd3) == 32'h59);
        check("out_en high in lock", out_en === 1'b1);

        // lock held for 200 cycles with the phase within 1/4 UI
        worst_error = 0;
        // the phase error is combinational from the falling-edge registers, so it is read before the rising edge
        repeat (200) begin
            @(negedge fref_b);
            #5;
            if (dut.measured && (dut.phase_error > worst_error || -dut.phase_error > worst_error))
                worst_error = dut.phase_error > 0 ? dut.phase_error : -dut.phase_error;
        end
        $display("held lock: worst phase error %.4f UI", worst_error / 65536.0);
        check("lock held", lock === 1'b1 && lol === 1'b0 && worst_error < 16384);

        // standby: out_en falls on s + 1, RUN on s + 2
        write_register(4'd0, 32'h0000_000A);
        check("standby edge s: RUN and out_en still high", run === 1'b1 && out_en === 1'b1);
        @(posedge fref_b) #1;
        check("standby edge s + 1: out_en low, RUN high", run === 1'b1 && out_en === 1'b0);
        @(posedge fref_b) #1;
        check("standby edge s + 2: RUN low", run === 1'b0 && out_en === 1'b0);
        repeat (20) @(posedge fref_b);
        #1 check("standby: state 7, gated clock stopped", dut.state == 4'd7 && dut.gated_clock === 1'b0);

        // wake with every reference edge from k0 + 2 one nanosecond late
        write_register(4'd0, 32'h0000_0008);
        wake_edge = edge_index;
        @(posedge fref_b) #1;
        check("wake: RUN and out_en rise on w + 1", run === 1'b1 && out_en === 1'b1);
        @(posedge fref_b) #1;
        check("wake: out_en rises on w + 2", out_en === 1'b1);
        reference_delay = 1.0;
        @(posedge fref_b) #1;
        wait_lock(100, cycles);
        $display("relock after a 1 ns step: lock %0d cycles after k0 + 2", cycles + 1);
        check("relock within 32 cycles", lock === 1'b1 && cycles + 1 <= 32);
        check("no loss of lock from the step", lol === 1'b0);

        // A coarse step of 230 fine codes puts the target at F = 245 in band 2, so
        // the sequencer steps to band 3 and closes again near F = 15.
        fine_step = 0.18 / 230.0;
        base_period = 2.0 - 2 * coarse_step - 245 * fine_step;
        reference_delay = 0.0;
        #3 rst_n = 1'b0;
        #3 rst_n = 1'b1;
        write_register(4'd1, 32'd10);
        write_register(4'd0, 32'h0000_0009);
        wait_lock(1000, cycles);
        fine_read = real'(read_register(4'd5)) / 4096.0;
        $display("coarse step: lock after %0d cycles (%.2f us), K = %0d, F = %.3f", cycles, cycles * 0.02,
                 read_register(4'd4), fine_read);
        check("coarse step: lock within 20 us in band 3 near F = 15", lock === 1'b1 && cycles < 1000
              && read_register(4'd4) == 32'd3 && fine_read > 13.0 && fine_read < 17.0);

        // target beyond code 0: a slower DCO at N = 12
        fine_step = 0.18 / 212.0;
        base_period = 1.8;
        reference_delay = 0.0;
        #3 rst_n = 1'b0;
        #3 rst_n = 1'b1;
        write_register(4'd1, 32'd12);
        write_register(4'd0, 32'h0000_0009);
        cycles = 0;
        while (cal_fail !== 1'b1 && cycles < 400) begin
            @(posedge fref_b);
            cycles++;
        end
        #2;
        $display("cal_fail after %0d cycles, STATUS %h", cycles, read_register(4'd3));
        check("cal_fail raised", cal_fail === 1'b1);
        check("FAIL state, RUN and out_en low, no lock", read_register(4'd3) == 32'hA4 && run === 1'b0
              && out_en === 1'b0 && lock === 1'b0);
        check("SEL 0 when it failed", sel === 4'd0);

        if (errors == 0)
            $display("PASS tb_ctrl_loop");
        else
            $fatal(1, "tb_ctrl_loop: %0d mismatches", errors);
        $finish;
    end
endmodule
