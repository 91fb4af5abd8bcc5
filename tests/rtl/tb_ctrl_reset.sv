`timescale 1ns / 1ps

// Reset must leave every output of ctrl known, with run low, even while the
// inputs are still unknown and the clocks are running.
module tb_ctrl_reset;
    logic         fref_b = 1'b0;
    logic         ckr = 1'b0;
    logic         rst_n = 1'b1;
    logic [127:0] q;
    logic [6:0]   cnt;
    logic         run_en;
    logic [3:0]   ndiv;
    logic [3:0]   preset_k;
    logic [19:0]  preset_f;
    logic [11:0]  kp;
    logic [11:0]  ki;
    logic [15:0]  norm;
    logic [15:0]  tv_inv;
    logic         dither_en;

    logic         run;
    logic [3:0]   sel;
    logic [15:0]  en;
    logic [127:0] dcv;
    logic [127:0] itp;
    logic         dith;
    logic [3:0]   n;
    logic [7:0]   fcode;
    logic         lock_seen;

    logic [290:0] outputs;

    ctrl dut (.*);

    assign outputs = {run, sel, en, dcv, itp, dith, n, fcode, lock_seen};

    int errors = 0;
    int samples = 0;

    always #10 fref_b = ~fref_b;
    always @(posedge fref_b) begin
        #2 ckr = 1'b1;
        #2 ckr = 1'b0;
    end

    task automatic check_known(string label, logic run_expected);
        samples++;
        // Check one vector, not a concatenation, because Icarus 13 returns 1
        // from $isunknown of a concatenation of known parts of unequal width.
        if ($isunknown(outputs)) begin
            $display("FAIL %s: unknown output, run %b sel %b en %h fcode %b dith %b n %b lock %b",
                     label, run, sel, en, fcode, dith, n, lock_seen);
            errors++;
        end
        if (run !== run_expected) begin
            $display("FAIL %s: run %b", label, run);
            errors++;
        end
    endtask

    initial begin
        // reset with every input unknown
        #1 rst_n = 1'b0;
        #1 check_known("reset asserted", 1'b0);
        repeat (3) begin
            @(negedge fref_b);
            #3 check_known("reset, clocks running", 1'b0);
        end

        // inputs known, reset released, run low
        q = '0;
        cnt = 7'h07;
        run_en = 1'b0;
        ndiv = 4'd12;
        preset_k = 4'd9;
        preset_f = 20'd86016;   // 21 codes
        kp = 12'd676;
        ki = 12'd164;
        norm = 16'd6400;
        tv_inv = 16'd1024;
        dither_en = 1'b1;
        @(negedge fref_b);
        rst_n = 1'b1;
        repeat (5) begin
            @(negedge fref_b);
            check_known("released, run low", 1'b0);
        end
        if (fcode !== 8'd21 || sel !== 4'd9 || en !== 16'h03FF || n !== 4'd12) begin
            $display("FAIL presets: fcode %0d sel %0d en %h n %0d", fcode, sel, en, n);
            errors++;
        end

        // running with a steady reading
        run_en = 1'b1;
        q = {96'd0, 32'hFFFF_FFFF};
        @(negedge fref_b);
        repeat (10) begin
            @(negedge fref_b);
            cnt = {cnt[6:4] + 3'd1, cnt[3:0]};
            check_known("running", 1'b1);
        end

        // reset again in the middle of operation
        @(posedge fref_b);
        #5 rst_n = 1'b0;
        #1 check_known("reset while running", 1'b0);
        if (fcode !== 8'd0 || dcv !== '0 || itp !== '0 || dith !== 1'b0 || lock_seen !== 1'b0) begin
            $display("FAIL reset values: fcode %0d dith %b lock %b", fcode, dith, lock_seen);
            errors++;
        end

        if (errors == 0)
            $display("PASS tb_ctrl_reset (%0d checks)", samples);
        else
            $fatal(1, "tb_ctrl_reset: %0d mismatches", errors);
        $finish;
    end
endmodule
