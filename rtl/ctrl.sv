// d_cosim (ivlng) maps the ports in declaration order, inputs and outputs in
// separate bracketed lists, and every vector MSB first. ngspice 45 passes only
// the low 32 bits of a wider port and fails beyond about 420 connections, so
// co-simulation needs a wrapper with ports of 32 bits or less.
`timescale 1ns / 1ps

// Loop logic of the ADPLL, clocked by the rising edge of FREF_B. A sequencer
// runs the cold start (band search, fine search, TV and KDCO measurement) and
// then closes the loop, in which the phase error, the filter, the modulator
// and the code registers are updated together once per reference cycle. The
// TDC reading and the count captured on CKR are retimed on the falling edge,
// so the loop keeps its two-cycle latency. In standby the clock of everything
// but the register block and the sequencer is gated.
module ctrl #(
    parameter int TAPS = 180
) (
    input  logic            fref_b,
    input  logic            ckr,
    input  logic            rst_n,
    input  logic [TAPS-1:0] q,
    input  logic [6:0]      cnt,
    input  logic            reg_write,
    input  logic [3:0]      reg_address,
    input  logic [31:0]     reg_wdata,
    output logic            run,
    output logic [3:0]      sel,
    output logic [15:0]     en,
    output logic [127:0]    dcv,
    output logic [127:0]    itp,
    output logic [7:0]      fcode,
    output logic            dith,
    output logic [3:0]      n,
    output logic            out_en,
    output logic            lock,
    output logic            lol,
    output logic            cal_fail,
    output logic [31:0]     reg_rdata
);
    // states, as read in STATUS
    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] BAND    = 4'd1;
    localparam logic [3:0] FINE    = 4'd2;
    localparam logic [3:0] PERIOD  = 4'd3;
    localparam logic [3:0] NORM    = 4'd4;
    localparam logic [3:0] TRACK   = 4'd5;
    localparam logic [3:0] SLEEP   = 4'd6;
    localparam logic [3:0] STANDBY = 4'd7;
    localparam logic [3:0] LOAD    = 4'd8;
    localparam logic [3:0] OPEN    = 4'd9;
    localparam logic [3:0] FAIL    = 4'd10;

    // phases of one calibration step
    localparam logic [2:0] STEP_NONE    = 3'd0;
    localparam logic [2:0] STEP_SETTLE  = 3'd1;
    localparam logic [2:0] STEP_RISE    = 3'd2;
    localparam logic [2:0] STEP_MEASURE = 3'd3;
    localparam logic [2:0] STEP_START   = 3'd4;
    localparam logic [2:0] STEP_DIVIDE  = 3'd5;
    localparam logic [2:0] STEP_READY   = 3'd6;

    // search codes half the overlap inside either end of the fine range
    localparam logic [7:0] SEARCH_LOW  = 8'd21;
    localparam logic [7:0] SEARCH_HIGH = 8'd234;
    localparam logic [7:0] EDGE_MARGIN = 8'd16;
    localparam logic [7:0] NORM_OFFSET = 8'd16;
    localparam logic [7:0] HOLD_OFFSET = 8'd64;
    localparam logic [7:0] HOLD_LIMIT  = 8'd128;

    // windows of TV (taps x 2^8) and KDCO (UI per cycle per code x 2^20)
    localparam logic [15:0] TV_MIN   = 16'd32 << 8;
    localparam logic [15:0] TV_MAX   = 16'((2 * TAPS / 3) << 8);
    localparam logic [15:0] KDCO_MIN = 16'd1024;
    localparam logic [15:0] KDCO_MAX = 16'd20480;

    // lock windows in 2^-16 UI
    localparam logic signed [27:0] LOCK_WINDOW = 28'sd4096;
    localparam logic signed [27:0] LOSS_WINDOW = 28'sd32768;

    // filter gains 0.165 and 2.5e-3 times 2^(j/4), j = 0 to 3
    function automatic logic [11:0] kp_mantissa(input logic [1:0] fraction);
        case (fraction)
            2'd0:    return 12'd676;
            2'd1:    return 12'd804;
            2'd2:    return 12'd956;
            default: return 12'd1137;
        endcase
    endfunction

    function automatic logic [12:0] ki_mantissa(input logic [1:0] fraction);
        case (fraction)
            2'd0:    return 13'd2621;
            2'd1:    return 13'd3117;
            2'd2:    return 13'd3707;
            default: return 13'd4409;
        endcase
    endfunction

    // register block
    logic        start;
    logic        lol_clear;
    logic        load;
    logic        ratio_write;
    logic        standby;
    logic        dither;
    logic        open_loop;
    logic [7:0]  gain;
    logic [3:0]  coarse_load;
    logic [19:0] fine_load;
    logic [15:0] kdco_load;
    logic [15:0] period_load;

    // sequencer
    logic [3:0]         state;
    logic [2:0]         step;
    logic               cal_valid;
    logic               run_before;
    logic [3:0]         coarse_code;
    logic [7:0]         fine_open;
    logic [3:0]         coarse_found;
    logic [7:0]         fine_found;
    logic [1:0]         search_bit;
    logic               edge_check;
    logic               step_allowed;
    logic [7:0]         acquired;
    logic [7:0]         samples;
    logic signed [11:0] count_start;
    logic [7:0]         taps_start;
    logic signed [27:0] error_start;
    logic signed [28:0] drift_low;
    logic [3:0]         sleep_target;
    logic [3:0]         lock_count;
    logic [2:0]         loss_count;
    logic [4:0]         rail_count;
    logic               lock_armed;

    // data path
    logic               gated_clock;
    logic               clock_enable;
    logic [6:0]         count_ckr;
    logic [TAPS-1:0]    q_held;
    logic [6:0]         count_held;
    logic               sample_valid;
    logic [7:0]         taps;
    logic               rezero;
    logic signed [27:0] phase_error;
    logic signed [11:0] phase_count;
    logic signed [8:0]  count_step;
    logic signed [8:0]  tap_step;
    logic               stepped;
    logic               measured;
    logic               collect;
    logic [15:0]        period_measured;
    logic [2:0]         estimates;
    logic [15:0]        tv_reg;
    logic [15:0]        kdco_reg;
    logic [15:0]        tv_inverse;
    logic [15:0]        kdco_inverse;
    logic               tv_busy;
    logic               kdco_busy;
    logic               tv_start;
    logic               kdco_start;
    logic [15:0]        gain_p;
    logic [19:0]        gain_i;
    logic               filter_update;
    logic               filter_preset;
    logic [19:0]        preset_code;
    logic [19:0]        filter_code;
    logic [31:0]        integral;
    logic [19:0]        fine_code;
    logic [19:0]        fine_next;
    logic [7:0]         code_next;
    logic [127:0]       dcv_next;
    logic [127:0]       itp_next;
    logic [15:0]        en_next;

    // window measurements of the running step
    logic signed [12:0] count_change;
    logic signed [8:0]  taps_change;
    logic signed [21:0] drift_sign;
    logic               dco_fast;
    logic signed [28:0] drift_error;
    logic signed [28:0] kdco_measured;
    logic               window_start;
    logic               window_end;
    logic               in_calibration;
    logic               period_ready;
    logic [7:0]         hold_code;
    logic [7:0]         fine_integer;

    control_registers registers (
        .clk         (fref_b),
        .rst_n       (rst_n),
        .write       (reg_write),
        .address     (reg_address),
        .wdata       (reg_wdata),
        .lock        (lock),
        .lol         (lol),
        .cal_fail    (cal_fail),
        .cal_valid   (cal_valid),
        .state       (state),
        .coarse      (sel),
        .fine        (fine_code),
        .kdco        (kdco_reg),
        .period      (tv_reg),
        .start       (start),
        .lol_clear   (lol_clear),
        .load        (load),
        .ratio_write (ratio_write),
        .standby     (standby),
        .dither      (dither),
        .open_loop   (open_loop),
        .ratio       (n),
        .gain        (gain),
        .coarse_load (coarse_load),
        .fine_load   (fine_load),
        .kdco_load   (kdco_load),
        .period_load (period_load),
        .rdata       (reg_rdata)
    );

    // clock gate
    assign clock_enable = reg_write || !(state == IDLE || state == FAIL || (state == STANDBY && standby));

    clock_gate gate (
        .clk    (fref_b),
        .enable (clock_enable),
        .gated  (gated_clock)
    );

    // count capture on CKR
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n)
            count_ckr <= '0;
        else
            count_ckr <= cnt;
    end

    // CKR can follow FREF_B by as little as half a CKV period, so Q and the
    // captured count are taken on the falling edge, half a reference period on.
    always_ff @(negedge gated_clock or negedge rst_n) begin
        if (!rst_n) begin
            q_held       <= '0;
            count_held   <= '0;
            sample_valid <= 1'b0;
        end else begin
            q_held       <= q;
            count_held   <= count_ckr;
            sample_valid <= run & run_before;
        end
    end

    // phase
    tdc_decoder #(.TAPS(TAPS)) decoder (
        .q    (q_held),
        .taps (taps)
    );

    phase_detector detector (
        .clk          (gated_clock),
        .rst_n        (rst_n),
        .sample_valid (sample_valid),
        .rezero       (rezero),
        .taps         (taps),
        .count        (count_held),
        .ratio        (n),
        .tv_inv       (tv_inverse),
        .phase_error  (phase_error),
        .phase_count  (phase_count),
        .count_step   (count_step),
        .tap_step     (tap_step),
        .stepped      (stepped),
        .measured     (measured)
    );

    // TV and the two reciprocals
    period_estimator estimator (
        .clk        (gated_clock),
        .rst_n      (rst_n),
        .clear      (state != FINE && state != PERIOD),
        .collect    (collect),
        .stepped    (stepped),
        .count_step (count_step),
        .tap_step   (tap_step),
        .period     (period_measured),
        .estimates  (estimates)
    );

    reciprocal #(.SHIFT(28)) tv_divider (
        .clk      (gated_clock),
        .rst_n    (rst_n),
        .start    (tv_start),
        .divisor  (load ? period_load : tv_reg),
        .quotient (tv_inverse),
        .busy     (tv_busy)
    );

    reciprocal #(.SHIFT(25)) kdco_divider (
        .clk      (gated_clock),
        .rst_n    (rst_n),
        .start    (kdco_start),
        .divisor  (load ? kdco_load : kdco_reg),
        .quotient (kdco_inverse),
        .busy     (kdco_busy)
    );

    // Kp and Ki times 1/KDCO: gain_p in 2^-6 and gain_i in 2^-16 codes per UI
    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) begin
            gain_p <= '0;
            gain_i <= '0;
        end else begin
            gain_p <= 16'(({12'd0, kdco_inverse} * {16'd0, kp_mantissa(gain[5:4])}) >> (4'd13 - {2'b00, gain[7:6]}));
            gain_i <= 20'(({13'd0, kdco_inverse} * {16'd0, ki_mantissa(gain[1:0])}) >> (4'd11 - {2'b00, gain[3:2]}));
        end
    end

    // filter and modulator
    pi_filter filter (
        .clk         (gated_clock),
        .rst_n       (rst_n),
        .update      (filter_update),
        .preset      (filter_preset),
        .preset_code (preset_code),
        .phase_error (phase_error),
        .gain_p      (gain_p),
        .gain_i      (gain_i),
        .fine_code   (filter_code),
        .integral    (integral)
    );

    assign filter_update = state == TRACK && measured;
    assign filter_preset = load || (state == NORM && step == STEP_READY);
    assign preset_code   = load ? fine_load : {acquired, 12'd0};

    always_comb begin
        if (filter_preset)
            fine_next = preset_code;
        else if (state == TRACK)
            fine_next = measured ? filter_code : fine_code;
        else if (state == OPEN || state == LOAD)
            fine_next = fine_load;
        else if (in_calibration)
            fine_next = {fine_open, 12'd0};
        else
            fine_next = fine_code;
    end

    // The modulator runs whenever the ring does, so a loaded fraction is
    // dithered from the first cycle, before the loop takes its first sample.
    sigma_delta modulator (
        .clk       (gated_clock),
        .rst_n     (rst_n),
        .update    (run),
        .fine_code (fine_next),
        .code      (code_next)
    );

    code_encoder encoder (
        .fine   (code_next),
        .coarse (coarse_code),
        .dcv    (dcv_next),
        .itp    (itp_next),
        .en     (en_next)
    );

    dither_prbs prbs (
        .clk    (gated_clock),
        .rst_n  (rst_n),
        .enable (dither),
        .dith   (dith)
    );

    // code registers
    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) begin
            sel       <= '0;
            en        <= '0;
            dcv       <= '0;
            itp       <= '0;
            fcode     <= '0;
            fine_code <= '0;
        end else begin
            sel       <= coarse_code;
            en        <= en_next;
            dcv       <= dcv_next;
            itp       <= itp_next;
            fcode     <= code_next;
            fine_code <= fine_next;
        end
    end

    // measured TV and KDCO, or the loaded values
    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) begin
            tv_reg   <= '0;
            kdco_reg <= '0;
        end else if (load) begin
            tv_reg   <= period_load;
            kdco_reg <= kdco_load;
        end else if (period_ready) begin
            tv_reg <= period_measured;
        end else if (state == NORM && window_end && fine_open != acquired - NORM_OFFSET) begin
            kdco_reg <= kdco_measured[15:0];
        end
    end

    // step measurements
    assign in_calibration = state == BAND || state == FINE || state == PERIOD || state == NORM;
    assign window_start   = step == STEP_MEASURE && sample_valid && samples == 8'd3;
    assign window_end     = step == STEP_MEASURE && sample_valid && samples == 8'd19;
    assign rezero         = sample_valid && samples == 8'd0 && (step == STEP_MEASURE || state == TRACK);
    assign collect        = (state == FINE || state == PERIOD) && step == STEP_MEASURE && samples >= 8'd4;
    assign tv_start       = load || (state == PERIOD && step == STEP_START);
    assign kdco_start     = load || (state == NORM && step == STEP_START);
    assign period_ready   = state == PERIOD && (step == STEP_NONE || step == STEP_MEASURE) && estimates == 3'd4;
    assign hold_code      = acquired >= 8'd128 ? acquired - HOLD_OFFSET : acquired + HOLD_OFFSET;
    assign fine_integer   = fine_code[19:12];

    // Over one window the TDC reading changes by less than 256 taps, so the
    // sign of 256 dC - dD is the sign of the drift whatever TV is.
    assign count_change  = {phase_count[11], phase_count} - {count_start[11], count_start};
    assign taps_change   = $signed({1'b0, taps}) - $signed({1'b0, taps_start});
    assign drift_sign    = ($signed(count_change) <<< 8) - taps_change;
    assign dco_fast      = drift_sign >= 0;
    assign drift_error   = {phase_error[27], phase_error} - {error_start[27], error_start};
    // 32 codes apart over 16 cycles: KDCO x 2^20 = drift difference x 2^-5
    assign kdco_measured = (drift_low - drift_error) >>> 5;

    // sequencer steps
    task automatic begin_step(input logic [3:0] coarse, input logic [7:0] fine, input logic restart);
        fine_open <= fine;
        samples   <= '0;
        if (restart || coarse != coarse_code || !run) begin
            // RUN stays low for two edges and SEL changes on the one between
            run         <= 1'b0;
            coarse_code <= coarse;
            step        <= STEP_SETTLE;
        end else begin
            step <= STEP_MEASURE;
        end
    endtask

    task automatic begin_band();
        state        <= BAND;
        coarse_found <= '0;
        search_bit   <= 2'd3;
        edge_check   <= 1'b0;
        step_allowed <= 1'b1;
        cal_fail     <= 1'b0;
        cal_valid    <= 1'b0;
        begin_step(4'd8, SEARCH_LOW, 1'b1);
    endtask

    task automatic begin_fine(input logic [3:0] coarse, input logic restart);
        state        <= FINE;
        coarse_found <= coarse;
        fine_found   <= '0;
        search_bit   <= 2'd3;
        begin_step(coarse, 8'd128, restart);
    endtask

    task automatic fail();
        state     <= FAIL;
        step      <= STEP_NONE;
        run       <= 1'b0;
        out_en    <= 1'b0;
        lock      <= 1'b0;
        cal_fail  <= 1'b1;
        cal_valid <= 1'b0;
    endtask

    task automatic begin_track();
        state      <= TRACK;
        step       <= STEP_NONE;
        samples    <= '0;
        lock_count <= '0;
        loss_count <= '0;
        rail_count <= '0;
        lock_armed <= 1'b0;
    endtask

    task automatic begin_sleep(input logic [3:0] target);
        state        <= SLEEP;
        sleep_target <= target;
        out_en       <= 1'b0;
        lock         <= 1'b0;
    endtask

    // coarse step toward the middle, once per cold start
    task automatic step_band(input logic up);
        step_allowed <= 1'b0;
        coarse_found <= up ? coarse_found + 4'd1 : coarse_found - 4'd1;
        begin_sleep(FINE);
    endtask

    task automatic lose_lock();
        lol        <= 1'b1;
        lock       <= 1'b0;
        lock_armed <= 1'b0;
        lock_count <= '0;
        loss_count <= '0;
    endtask

    // decisions at the end of a measurement window
    task automatic decide_band();
        logic [3:0] found;
        found = dco_fast ? coarse_code : coarse_found;
        if (edge_check) begin
            // the target lies beyond code 0 or 15
            if ((coarse_found == 4'd0) != dco_fast)
                fail();
            else
                begin_fine(coarse_found, 1'b0);
        end else begin
            coarse_found <= found;
            if (search_bit != 2'd0) begin
                search_bit <= search_bit - 2'd1;
                begin_step(found | (4'd1 << (search_bit - 2'd1)), SEARCH_LOW, 1'b0);
            end else if (found == 4'd0) begin
                edge_check <= 1'b1;
                begin_step(4'd0, SEARCH_LOW, 1'b0);
            end else if (found == 4'd15) begin
                edge_check <= 1'b1;
                begin_step(4'd15, SEARCH_HIGH, 1'b0);
            end else begin
                begin_fine(found, 1'b0);
            end
        end
    endtask

    task automatic decide_fine();
        logic [7:0] found;
        found = dco_fast ? fine_open : fine_found;
        fine_found <= found;
        if (search_bit != 2'd0) begin
            search_bit <= search_bit - 2'd1;
            begin_step(coarse_code, found | (8'd16 << (search_bit - 2'd1)), 1'b0);
        end else begin
            // acquired code in the middle of the last 16-code bin
            if (found < EDGE_MARGIN)
                acquired <= EDGE_MARGIN;
            else if (found > 8'd231)
                acquired <= 8'd239;
            else
                acquired <= found + 8'd8;
            state <= PERIOD;
            step  <= STEP_NONE;
        end
    endtask

    // TV comes from the wraps seen in the fine search. If that gave fewer than
    // four, F is held 64 codes from the acquired code until it has them.
    task automatic decide_period();
        if (estimates == 3'd4) begin
            if (period_measured < TV_MIN || period_measured > TV_MAX)
                fail();
            else
                step <= STEP_START;
        end else if (step == STEP_NONE) begin
            begin_step(coarse_code, hold_code, 1'b0);
        end else if (samples == HOLD_LIMIT) begin
            fail();
        end
    endtask

    task automatic decide_norm();
        if (fine_open == acquired - NORM_OFFSET) begin
            drift_low <= drift_error;
            begin_step(coarse_code, acquired + NORM_OFFSET, 1'b0);
        end else if (kdco_measured < $signed({13'd0, KDCO_MIN}) || kdco_measured > $signed({13'd0, KDCO_MAX})) begin
            fail();
        end else begin
            step <= STEP_START;
        end
    endtask

    task automatic calibrate();
        case (step)
            STEP_SETTLE:
                step <= STEP_RISE;

            STEP_RISE: begin
                run     <= 1'b1;
                samples <= '0;
                step    <= STEP_MEASURE;
            end

            STEP_START:
                step <= STEP_DIVIDE;

            STEP_DIVIDE:
                if (!tv_busy && !kdco_busy) begin
                    if (state == PERIOD) begin
                        state <= NORM;
                        begin_step(coarse_code, acquired - NORM_OFFSET, 1'b0);
                    end else begin
                        step <= STEP_READY;
                    end
                end

            STEP_READY: begin
                cal_valid <= 1'b1;
                begin_track();
            end

            default:
                case (state)
                    BAND:   if (window_end) decide_band();
                    FINE:   if (window_end) decide_fine();
                    PERIOD: decide_period();
                    NORM:   if (window_end) decide_norm();
                    default: ;
                endcase
        endcase
    endtask

    task automatic track();
        logic near_low;
        logic near_high;
        near_low  = step_allowed && coarse_found != 4'd0;
        near_high = step_allowed && coarse_found != 4'd15;
        // A cold start releases the output at lock, and a wake sets it with RUN; tracking keeps it.
        out_en <= run && (out_en || lock);
        if (standby) begin
            step_allowed <= 1'b0;
            begin_sleep(STANDBY);
        end else if (rail_count == 5'd15 && (fine_integer == 8'd0 || fine_integer == 8'd255)) begin
            // F on a rail for 16 cycles
            if (fine_integer == 8'd0 && near_low)
                step_band(1'b0);
            else if (fine_integer == 8'd255 && near_high)
                step_band(1'b1);
            else
                lose_lock();
            rail_count <= '0;
        end else begin
            if (fine_integer == 8'd0 || fine_integer == 8'd255)
                rail_count <= rail_count + 5'd1;
            else
                rail_count <= '0;

            if (measured) begin
                if (phase_error < LOCK_WINDOW && phase_error > -LOCK_WINDOW) begin
                    if (lock_count != 4'd8)
                        lock_count <= lock_count + 4'd1;
                    if (lock_count == 4'd7) begin
                        // first lock: step K if F settled near an end
                        if (fine_integer < EDGE_MARGIN && near_low) begin
                            step_band(1'b0);
                        end else if (fine_integer > 8'd255 - EDGE_MARGIN && near_high) begin
                            step_band(1'b1);
                        end else begin
                            step_allowed <= 1'b0;
                            lock         <= 1'b1;
                            lock_armed   <= 1'b1;
                            out_en       <= run;
                        end
                    end
                end else begin
                    lock_count <= '0;
                end

                if (lock_armed && (phase_error > LOSS_WINDOW || phase_error < -LOSS_WINDOW)) begin
                    loss_count <= loss_count + 3'd1;
                    if (loss_count == 3'd3)
                        lose_lock();
                end else begin
                    loss_count <= '0;
                end
            end
        end
    endtask

    always_ff @(posedge fref_b or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            step         <= STEP_NONE;
            run          <= 1'b0;
            run_before   <= 1'b0;
            out_en       <= 1'b0;
            lock         <= 1'b0;
            lol          <= 1'b0;
            cal_fail     <= 1'b0;
            cal_valid    <= 1'b0;
            coarse_code  <= '0;
            fine_open    <= '0;
            coarse_found <= '0;
            fine_found   <= '0;
            search_bit   <= '0;
            edge_check   <= 1'b0;
            step_allowed <= 1'b0;
            acquired     <= '0;
            samples      <= '0;
            count_start  <= '0;
            taps_start   <= '0;
            error_start  <= '0;
            drift_low    <= '0;
            sleep_target <= IDLE;
            lock_count   <= '0;
            loss_count   <= '0;
            rail_count   <= '0;
            lock_armed   <= 1'b0;
        end else begin
            run_before <= run;

            if (sample_valid && samples != 8'hFF)
                samples <= samples + 8'd1;
            if (window_start) begin
                count_start <= phase_count;
                taps_start  <= taps;
                error_start <= phase_error;
            end
            if (lol_clear)
                lol <= 1'b0;
            if (ratio_write)
                cal_valid <= 1'b0;

            if (load) begin
                // code-load into calibrated standby, refused outside the windows
                if (kdco_load < KDCO_MIN || kdco_load > KDCO_MAX || period_load < TV_MIN || period_load > TV_MAX) begin
                    fail();
                end else begin
                    state        <= LOAD;
                    step         <= STEP_NONE;
                    run          <= 1'b0;
                    out_en       <= 1'b0;
                    lock         <= 1'b0;
                    cal_fail     <= 1'b0;
                    cal_valid    <= 1'b0;
                    step_allowed <= 1'b0;
                    coarse_code  <= coarse_load;
                    coarse_found <= coarse_load;
                end
            end else if (start || (ratio_write && (in_calibration || state == TRACK))) begin
                if (state == TRACK || state == OPEN)
                    begin_sleep(BAND);
                else
                    begin_band();
            end else begin
                case (state)
                    LOAD:
                        if (!tv_busy && !kdco_busy) begin
                            state     <= STANDBY;
                            cal_valid <= 1'b1;
                        end

                    STANDBY:
                        if (!standby) begin
                            if (!cal_valid) begin
                                begin_band();
                            end else if (open_loop) begin
                                state <= OPEN;
                                run   <= 1'b1;
                            end else begin
                                // The ring restarts from its static state with whole pulses at the kept
                                // codes, so the output is enabled with RUN and CLK_OUT runs before the
                                // first valid sample.
                                begin_track();
                                run    <= 1'b1;
                                out_en <= 1'b1;
                            end
                        end

                    OPEN: begin
                        out_en <= run;
                        if (standby)
                            begin_sleep(STANDBY);
                        else if (!open_loop)
                            begin_track();
                    end

                    SLEEP: begin
                        run <= 1'b0;
                        if (sleep_target == STANDBY)
                            state <= STANDBY;
                        else if (sleep_target == BAND)
                            begin_band();
                        else
                            begin_fine(coarse_found, 1'b1);
                    end

                    TRACK:
                        track();

                    BAND, FINE, PERIOD, NORM:
                        calibrate();

                    default: ;
                endcase
            end
        end
    end
endmodule
