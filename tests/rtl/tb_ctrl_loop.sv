`timescale 1ns / 1ps

// Drives ctrl with chosen CKV counts and TDC readings and checks the phase
// error exactly and the fine code against a real-valued model of the filter.
module tb_ctrl_loop;
    logic         fref_b = 1'b0;
    logic         ckr = 1'b0;
    logic         rst_n = 1'b1;
    logic [127:0] q = '0;
    logic [6:0]   cnt = '0;
    logic         run_en = 1'b0;
    logic [3:0]   ndiv = 4'd10;
    logic [3:0]   preset_k = 4'd7;
    logic [19:0]  preset_f = 20'd411136;   // 100.375 codes
    logic [11:0]  kp = 12'd676;
    logic [11:0]  ki = 12'd164;
    logic [15:0]  norm = 16'd6400;
    logic [15:0]  tv_inv = 16'd1024;
    logic         dither_en = 1'b0;

    logic         run;
    logic [3:0]   sel;
    logic [15:0]  en;
    logic [127:0] dcv;
    logic [127:0] itp;
    logic         dith;
    logic [3:0]   n;
    logic [7:0]   fcode;
    logic         lock_seen;

    ctrl dut (.*);

    int     errors = 0;
    int     checks = 0;
    int     wraps = 0;
    int     carries;

    // stimulus state
    int     edges = 0;
    int     taps = 40;
    logic   run_now = 1'b0;
    logic   run_last = 1'b0;

    // model state
    logic   primed = 1'b0;
    int     edges_prev = 0;
    int     taps_prev = 0;
    longint error_model = 0;
    real    integral_model = 0.0;
    real    fine_model = 100.375;
    logic   pending = 1'b0;
    logic   pending_valid = 1'b0;

    function automatic logic [127:0] thermometer(int ones);
        logic [127:0] value = '0;
        for (int i = 0; i < ones; i++)
            value[i] = 1'b1;
        return value;
    endfunction

    function automatic logic [6:0] counter_state(int total, int ratio);
        int e = total % (8 * ratio);
        return {3'(e / ratio), 4'(ratio - 1 - e % ratio)};
    endfunction

    function automatic real clamp_code(real value);
        return value < 0.0 ? 0.0 : value > 255.0 ? 255.0 : value;
    endfunction

    // filter model, whose integrator stops while the output is clamped
    task automatic model_sample(logic valid);
        int  ratio = int'(n);
        int  span = 8 * ratio;
        int  edge_step;
        real error_ui;
        real step;
        real candidate;
        if (!valid) begin
            primed = 1'b0;
            pending_valid = 1'b0;
            return;
        end
        pending_valid = 1'b1;
        if (!primed) begin
            error_model = 0;
        end else begin
            edge_step = ((edges % span) - edges_prev + span) % span;
            if ((edges % span) < edges_prev)
                wraps++;
            error_model += longint'(edge_step - ratio) * 65536 - longint'(taps - taps_prev) * longint'(tv_inv);
        end
        primed = 1'b1;
        edges_prev = edges % span;
        taps_prev = taps;

        error_ui = real'(error_model) / 65536.0;
        step = real'(ki) / 65536.0 * error_ui;
        candidate = real'(preset_f) / 4096.0 + (real'(kp) / 4096.0 * error_ui + integral_model + step) * real'(norm) / 64.0;
        if (!((candidate > 255.0 && step > 0.0) || (candidate < 0.0 && step < 0.0)))
            integral_model += step;
        fine_model = clamp_code(candidate);
    endtask

    // The filter output is combinational from the falling-edge registers, so
    // it is checked just before the rising edge that takes it.
    task automatic check_filter(string label);
        real fine_dut = real'(dut.fine_code) / 4096.0;
        if (fine_dut - fine_model > 1.0 / 256.0 || fine_model - fine_dut > 1.0 / 256.0) begin
            $display("FAIL %s: F = %f, expected %f", label, fine_dut, fine_model);
            errors++;
        end
    endtask

    task automatic check_outputs(string label);
        int floor_code = int'($floor(fine_model));
        checks++;
        if (pending_valid && dut.detector.error_prev !== 28'(error_model)) begin
            $display("FAIL %s: e = %0d, expected %0d (2^-16 UI)", label, $signed(dut.detector.error_prev), error_model);
            errors++;
        end
        if (fcode != floor_code && !(run_last && fcode == floor_code + 1)) begin
            $display("FAIL %s: fcode = %0d, F = %f", label, fcode, fine_model);
            errors++;
        end
    endtask

    // One reference period: the rising edge, CKR 2 ns later with the count and
    // the TDC reading of this sample, and the falling edge at 10 ns.
    task automatic cycle(int advance, int tap_step, string label);
        if (pending)
            check_filter(label);
        fref_b = 1'b1;
        run_last = run_now;
        run_now = run_en;
        #1;
        if (pending)
            check_outputs(label);

        edges += advance;
        taps += tap_step;
        cnt = counter_state(edges, int'(n));
        q = thermometer(taps);
        #1 ckr = 1'b1;
        #2 ckr = 1'b0;
        #6 fref_b = 1'b0;
        model_sample(run_now & run_last);
        pending = 1'b1;
        #10;
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        #5;
        repeat (3) cycle(10, 0, "idle");
        if (fcode !== preset_f[19:12] || run !== 1'b0) begin
            $display("FAIL idle: fcode %0d, run %b", fcode, run);
            errors++;
        end

        // start with an odd reference, then hold phase
        run_en = 1'b1;
        edges = 37;
        taps = 90;
        repeat (12) cycle(10, 0, "locked");

        // in lock the modulator dithers the preset fraction, 3 codes up in 8
        carries = 0;
        repeat (8) begin
            cycle(10, 0, "fraction");
            carries += int'(fcode == preset_f[19:12] + 8'd1);
        end
        if (carries != 3) begin
            $display("FAIL fraction: %0d of 8 cycles one code up, expected 3", carries);
            errors++;
        end

        // phase lead by one CKV edge raises the code
        cycle(11, 0, "lead count");
        repeat (4) cycle(10, 0, "after lead");
        if (fcode <= preset_f[19:12] + 8'd16) begin
            $display("FAIL sign: fcode %0d after a 1 UI lead", fcode);
            errors++;
        end

        // phase lead seen by the TDC (reading shorter by 32 taps, 0.5 UI)
        cycle(10, -32, "lead tdc");
        repeat (4) cycle(10, 0, "after tdc lead");

        // lag back through zero
        repeat (3) cycle(9, 0, "lag count");
        repeat (3) cycle(10, 8, "lag tdc");
        repeat (10) cycle(10, 0, "after lag");
        if (fcode >= preset_f[19:12]) begin
            $display("FAIL sign: fcode %0d after a lag", fcode);
            errors++;
        end

        // large lead, past 64 UI, clamps F at 255 without wrapping e
        repeat (10) cycle(17, 0, "large lead");
        repeat (3) cycle(10, 0, "held lead");
        if (fcode !== 8'd255 || $signed(dut.detector.error_prev) < 28'sd4194304) begin
            $display("FAIL large lead: fcode %0d, e %0d", fcode, $signed(dut.detector.error_prev));
            errors++;
        end
        repeat (12) cycle(3, 0, "large lag");
        repeat (3) cycle(10, 0, "held lag");
        if (fcode !== 8'd0) begin
            $display("FAIL large lag: fcode %0d", fcode);
            errors++;
        end

        // standby keeps the codes, wake zeroes the phase reference
        run_en = 1'b0;
        repeat (4) cycle(0, 0, "standby");
        run_en = 1'b1;
        edges += 5;
        taps = 20;
        repeat (6) cycle(10, 0, "wake");

        // every N, with the count wrapping every few cycles
        for (int ratio = 8; ratio <= 12; ratio++) begin
            ndiv = 4'(ratio);
            run_en = 1'b0;
            repeat (3) cycle(0, 0, "change N");
            run_en = 1'b1;
            repeat (20) cycle(ratio + 3, 0, "wrap fast");
            repeat (20) cycle(ratio - 2, 0, "wrap slow");
            repeat (20) cycle(ratio, 1, "wrap tdc");
            repeat (20) cycle(ratio, -1, "wrap tdc back");
        end
        cycle(0, 0, "last");

        if (wraps < 20) begin
            $display("FAIL only %0d count wraps exercised", wraps);
            errors++;
        end
        if (errors == 0)
            $display("PASS tb_ctrl_loop (%0d checks, %0d wraps)", checks, wraps);
        else
            $fatal(1, "tb_ctrl_loop: %0d mismatches", errors);
        $finish;
    end
endmodule
