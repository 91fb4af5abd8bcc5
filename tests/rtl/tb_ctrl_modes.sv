`timescale 1ns / 1ps

// Register block, code-load, wake and standby edge timing, open loop, lock and
// loss of lock, driven edge by edge with chosen counts and TDC readings.
module tb_ctrl_modes;
    localparam int TAPS = 180;

    logic            fref_b = 1'b0;
    logic            ckr = 1'b0;
    logic            rst_n = 1'b1;
    logic [TAPS-1:0] q = '0;
    logic [6:0]      cnt = '0;
    logic            reg_write = 1'b0;
    logic [3:0]      reg_address = 4'd3;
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
    int edges = 0;
    int edge_index = 0;

    function automatic logic [TAPS-1:0] thermometer(int ones);
        logic [TAPS-1:0] value = '0;
        for (int i = 0; i < ones && i < TAPS; i++)
            value[i] = 1'b1;
        return value;
    endfunction

    function automatic logic [6:0] counter_state(int total, int ratio);
        int e = total % (8 * ratio);
        return {3'(e / ratio), 4'(ratio - 1 - e % ratio)};
    endfunction

    task automatic check(string label, logic condition);
        if (!condition) begin
            $display("FAIL edge %0d: %s", edge_index, label);
            errors++;
        end
    endtask

    // expected read of each register; compare_reads checks reg_rdata against it
    function automatic logic [31:0] read(logic [3:0] address);
        case (address)
            4'd0:    return {26'd0, dut.open_loop, 1'b0, dut.dither, 1'b0, dut.standby, 1'b0};
            4'd1:    return {28'd0, n};
            4'd2:    return {24'd0, dut.gain};
            4'd3:    return {24'd0, dut.state, dut.cal_valid, cal_fail, lol, lock};
            4'd4:    return {28'd0, sel};
            4'd5:    return {12'd0, dut.fine_code};
            4'd6:    return {16'd0, dut.kdco_reg};
            4'd7:    return {16'd0, dut.tv_reg};
            default: return '0;
        endcase
    endfunction

    task automatic compare_reads();
        for (int address = 0; address < 16; address++) begin
            reg_address = 4'(address);
            #0.1;
            check($sformatf("reg_rdata of address %0d", address), reg_rdata === read(4'(address)));
        end
        reg_address = 4'd3;
    endtask

    // The rest of one reference period after a rising edge: CKR 2 ns after the
    // edge with this sample's count and reading (only while the ring runs, or
    // when forced), the falling edge, and the next rising edge, after which the
    // register port is released and the outputs can be checked.
    task automatic cycle(int advance = 10, int taps = 80, logic force_ckr = 1'b0);
        edges += advance;
        if (run || force_ckr) begin
            cnt = counter_state(edges, int'(n));
            q = thermometer(taps);
            #1 ckr = 1'b1;
            #8 fref_b = 1'b0;
            #1 ckr = 1'b0;
        end else begin
            #9 fref_b = 1'b0;
            #1;
        end
        #9 fref_b = 1'b1;
        edge_index++;
        #1 reg_write = 1'b0;
        reg_address = 4'd3;
    endtask

    // a write sampled on the next rising edge
    task automatic write(logic [3:0] address, logic [31:0] data, int advance = 10, int taps = 80);
        reg_write = 1'b1;
        reg_address = address;
        reg_wdata = data;
        cycle(advance, taps);
    endtask

    int   load_edge;
    int   ready_edge;
    logic [19:0] fine_before;
    int   count_before;

    initial begin
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        #5 fref_b = 1'b1;
        #1;

        // reset values
        check("NDIV resets to 8", read(4'd1) == 32'd8 && n == 4'd8);
        check("GAIN resets to 0x88", read(4'd2) == 32'h88);
        check("CTRL reads dither 1", read(4'd0) == 32'h08);
        compare_reads();
        check("STATUS idle", read(4'd3) == 32'h00);

        // NDIV outside 8 to 12 is refused
        write(4'd1, 32'd13);
        check("NDIV 13 refused", read(4'd1) == 32'd8);
        write(4'd1, 32'd7);
        check("NDIV 7 refused", read(4'd1) == 32'd8);
        write(4'd1, 32'd12);
        check("NDIV 12 taken", read(4'd1) == 32'd12 && n == 4'd12);
        write(4'd1, 32'h0000_0010);
        check("NDIV 16 refused", read(4'd1) == 32'd12);
        write(4'd1, 32'd10);
        check("NDIV 10 taken", n == 4'd10);
        write(4'd2, 32'h5A);
        check("GAIN reads back", read(4'd2) == 32'h5A);
        write(4'd2, 32'h88);

        // code-load: K = 6, F = 122.5, KDCO = 5e-3, TV = 80 taps
        write(4'd4, 32'd6);
        write(4'd5, 32'h7A800);
        write(4'd6, 32'd5243);
        write(4'd7, 32'd20480);
        write(4'd0, 32'h1A);
        load_edge = edge_index;
        check("load: state LOAD, RUN low", read(4'd3) == 32'h80 && run === 1'b0);
        ready_edge = 0;
        repeat (10) begin
            cycle();
            if (ready_edge == 0 && read(4'd3) == 32'h78)
                ready_edge = edge_index;
        end
        $display("code-load on edge L, calibrated standby on L + %0d", ready_edge - load_edge);
        check("calibrated standby within 8 edges", ready_edge != 0 && ready_edge - load_edge <= 8);
        check("1/TV = 2^20/80", dut.tv_inverse == 16'd13107);
        check("1/KDCO x 2^5", dut.kdco_inverse == 16'd6399);
        check("gain_p = 0.165/KDCO x 2^6", dut.gain_p == 16'd2112);
        check("gain_i = 2.5e-3/KDCO x 2^16", dut.gain_i == 20'd32757);
        check("loaded codes read back", read(4'd4) == 32'd6 && read(4'd5) == 32'h7A800 && read(4'd6) == 32'd5243
              && read(4'd7) == 32'd20480);
        check("SEL and fcode hold the loaded codes", sel == 4'd6 && en == 16'h007F && fcode == 8'd122 && run === 1'b0);
        check("out_en low in standby", out_en === 1'b0);
        compare_reads();

        // wake: CTRL written on w, RUN on w + 1, the stale sample of w + 1 ignored
        write(4'd0, 32'h08);
        check("wake edge w: RUN still low", run === 1'b0);
        edges = 0;
        cycle(0, 0);
        check("wake edge k0 = w + 1: RUN and out_en high", run === 1'b1 && out_en === 1'b1 && read(4'd3) == 32'h58);
        fine_before = dut.fine_code;
        // a stale count and reading at k0, far from any real phase
        edges = 37;
        cycle(0, 5, 1'b1);
        check("k0 + 1: out_en high", out_en === 1'b1);
        edges = 0;
        cycle(10, 80);
        check("k0 + 2: F unchanged by the stale sample", dut.fine_code == fine_before);
        for (int i = 0; i < 7; i++) begin
            cycle(10, 80);
            check("locked phase: F unchanged", dut.fine_code == fine_before && lock === 1'b0);
        end
        cycle(10, 80);
        check("lock after 8 samples within 1/16 UI", lock === 1'b1 && lol === 1'b0);

        // a lead of one CKV edge raises F by gain_p plus one integrator step, 33.5 codes
        cycle(11, 80);
        check("lead of 1 UI raises F by 33.5 codes", dut.fine_code > fine_before + 20'd137000
              && dut.fine_code < fine_before + 20'd137400);
        cycle(9, 80);

        // loss of lock: three samples beyond 1/2 UI are forgiven, four are not
        cycle(10, 30);
        cycle(10, 80);
        cycle(10, 30);
        cycle(10, 30);
        cycle(10, 30);
        cycle(10, 80);
        check("three samples beyond 1/2 UI keep lock", lock === 1'b1 && lol === 1'b0);
        repeat (3) cycle(10, 30);
        check("not yet", lol === 1'b0);
        cycle(10, 30);
        check("fourth sample beyond 1/2 UI raises lol", lol === 1'b1 && lock === 1'b0);
        repeat (12) cycle(10, 80);
        check("lol sticky, lock back", lol === 1'b1 && lock === 1'b1);
        write(4'd0, 32'h0C);
        check("lol_clear", lol === 1'b0 && lock === 1'b1 && read(4'd0) == 32'h08);

        // standby: out_en falls on s + 1, RUN on s + 2
        write(4'd0, 32'h0A);
        check("standby edge s", run === 1'b1 && out_en === 1'b1);
        cycle();
        check("standby edge s + 1: out_en low", run === 1'b1 && out_en === 1'b0 && lock === 1'b0);
        cycle();
        check("standby edge s + 2: RUN low", run === 1'b0 && read(4'd3) == 32'h78);
        fine_before = dut.fine_code;
        count_before = dut.filter.integral;
        repeat (5) cycle();
        check("standby: clock gated, codes and integrator kept", dut.gated_clock === 1'b0
              && dut.fine_code == fine_before && dut.filter.integral == count_before);

        // open loop after the code-load: FINE written on w acts from w + 1
        write(4'd0, 32'h28);
        cycle(0, 0);
        check("open loop: RUN high, state OPEN", run === 1'b1 && read(4'd3) == 32'h98);
        write(4'd5, 32'h50000, 10, 30);
        check("FINE write edge w: codes unchanged", fcode != 8'd80);
        cycle(10, 30);
        check("FINE write acts on w + 1", fcode == 8'd80 && read(4'd5) == 32'h50000);
        write(4'd5, 32'h50800, 10, 30);
        count_before = 0;
        repeat (64) begin
            cycle(13, 30);
            count_before += fcode;
        end
        check("open loop: fcode averages 80.5", count_before == 64 * 80 + 32);
        check("open loop: lock, lol, cal_fail unchanged", lock === 1'b0 && lol === 1'b0 && cal_fail === 1'b0);
        write(4'd0, 32'h2A);
        cycle();
        cycle();
        check("open loop to standby", run === 1'b0 && read(4'd3) == 32'h78);

        // any NDIV write clears cal_valid, and wake then runs a cold start
        write(4'd1, 32'd14);
        check("refused NDIV write clears cal_valid", read(4'd3) == 32'h70 && read(4'd1) == 32'd10);
        write(4'd0, 32'h08);
        cycle(0, 0);
        check("wake without cal_valid: band search", read(4'd3) == 32'h10 && run === 1'b0 && out_en === 1'b0);

        // F at a rail for 16 cycles after a code-load raises lol
        write(4'd5, 32'hFF000);
        write(4'd0, 32'h1A);
        repeat (9) cycle();
        write(4'd0, 32'h08);
        edges = 0;
        repeat (16) cycle(10, 80);
        check("F at 255 for 15 cycles: no lol yet", lol === 1'b0);
        repeat (2) cycle(10, 80);
        check("F at 255 for 16 cycles raises lol", lol === 1'b1);

        // a load outside the windows is refused with cal_fail
        write(4'd7, 32'd4096);
        write(4'd0, 32'h1A);
        check("TV of 16 taps refused", cal_fail === 1'b1 && read(4'd3) == 32'hA6);

        if (errors == 0)
            $display("PASS tb_ctrl_modes");
        else
            $fatal(1, "tb_ctrl_modes: %0d mismatches", errors);
        $finish;
    end
endmodule
