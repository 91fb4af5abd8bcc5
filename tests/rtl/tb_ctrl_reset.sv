`timescale 1ns / 1ps

// Reset must leave every output of ctrl known, with RUN low, even while the
// inputs are still unknown and the clocks are running.
module tb_ctrl_reset;
    localparam int TAPS = 180;

    logic            fref_b = 1'b0;
    logic            ckr = 1'b0;
    logic            rst_n = 1'b1;
    logic [TAPS-1:0] q;
    logic [6:0]      cnt;
    logic            reg_write;
    logic [3:0]      reg_address;
    logic [31:0]     reg_wdata;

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

    logic [307:0] registered;

    ctrl #(.TAPS(TAPS)) dut (.*);

    assign registered = {run, sel, en, dcv, itp, fcode, dith, n, out_en, lock, lol, cal_fail};

    int errors = 0;
    int samples = 0;

    always #10 fref_b = ~fref_b;
    always @(posedge fref_b) begin
        #2 ckr = 1'b1;
        #2 ckr = 1'b0;
    end

    task automatic check_known(string label, logic run_expected, logic read_known);
        samples++;
        // Check one vector, not a concatenation, because Icarus 13 returns 1
        // from $isunknown of a concatenation of known parts of unequal width.
        if ($isunknown(registered)) begin
            $display("FAIL %s: unknown output, run %b sel %b en %h fcode %b dith %b n %b out_en %b flags %b%b%b",
                     label, run, sel, en, fcode, dith, n, out_en, lock, lol, cal_fail);
            errors++;
        end
        if (read_known && $isunknown(reg_rdata)) begin
            $display("FAIL %s: unknown reg_rdata %h", label, reg_rdata);
            errors++;
        end
        if (run_expected !== 1'bx && run !== run_expected) begin
            $display("FAIL %s: run %b", label, run);
            errors++;
        end
    endtask

    initial begin
        // reset with every input unknown
        #1 rst_n = 1'b0;
        #1 check_known("reset asserted", 1'b0, 1'b0);
        repeat (3) begin
            @(negedge fref_b);
            #3 check_known("reset, clocks running", 1'b0, 1'b0);
        end

        // inputs known, reset released, idle
        q = '0;
        cnt = 7'h07;
        reg_write = 1'b0;
        reg_address = 4'd3;
        reg_wdata = '0;
        @(negedge fref_b);
        rst_n = 1'b1;
        for (int address = 0; address < 16; address++) begin
            @(negedge fref_b);
            reg_address = 4'(address);
            #1 check_known($sformatf("released, idle, read %0d", address), 1'b0, 1'b1);
        end
        if (sel !== 4'd0 || en !== 16'h0001 && en !== 16'h0000 || n !== 4'd8 || fcode !== 8'd0 || out_en !== 1'b0) begin
            $display("FAIL reset values: sel %0d en %h n %0d fcode %0d out_en %b", sel, en, n, fcode, out_en);
            errors++;
        end

        // start a cold start with a steady reading and no ring behind it
        @(negedge fref_b);
        reg_write = 1'b1;
        reg_address = 4'd0;
        reg_wdata = 32'h9;
        @(negedge fref_b);
        reg_write = 1'b0;
        reg_address = 4'd3;
        q = {{(TAPS - 32){1'b0}}, 32'hFFFF_FFFF};
        repeat (3) @(negedge fref_b);
        repeat (20) begin
            @(negedge fref_b);
            cnt = {cnt[6:4] + 3'd1, cnt[3:0]};
            check_known("band search", 1'bx, 1'b1);
        end

        // reset again in the middle of operation
        @(posedge fref_b);
        #5 rst_n = 1'b0;
        #1 check_known("reset while running", 1'b0, 1'b1);
        if (fcode !== 8'd0 || dcv !== '0 || itp !== '0 || dith !== 1'b0 || lock !== 1'b0 || out_en !== 1'b0
            || reg_rdata !== 32'h0) begin
            $display("FAIL reset values: fcode %0d dith %b lock %b out_en %b STATUS %h", fcode, dith, lock, out_en,
                     reg_rdata);
            errors++;
        end

        if (errors == 0)
            $display("PASS tb_ctrl_reset (%0d checks)", samples);
        else
            $fatal(1, "tb_ctrl_reset: %0d mismatches", errors);
        $finish;
    end
endmodule
