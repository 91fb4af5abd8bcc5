// d_cosim (ivlng) maps the ports in declaration order, inputs and outputs in
// separate bracketed lists, and every vector MSB first (q127 .. q0).
// ngspice 45 passes only the low 32 bits of a wider port and fails beyond about
// 420 connections, so co-simulation needs a wrapper with ports of 32 bits or less.
`timescale 1ns / 1ps

// Loop logic of the ADPLL, clocked by the rising edge of FREF_B. The TDC
// reading and the count captured on CKR are retimed on the falling edge of
// FREF_B and used on the next rising edge, where the phase error, the filter,
// the modulator and the code registers are updated together, so the loop
// keeps its two-cycle latency. A sample counts only when RUN was high for the
// whole reference period before it.
module ctrl (
    input  logic         fref_b,
    input  logic         ckr,
    input  logic         rst_n,
    input  logic [127:0] q,
    input  logic [6:0]   cnt,
    input  logic         run_en,
    input  logic [3:0]   ndiv,
    input  logic [3:0]   preset_k,
    input  logic [19:0]  preset_f,
    input  logic [11:0]  kp,
    input  logic [11:0]  ki,
    input  logic [15:0]  norm,
    input  logic [15:0]  tv_inv,
    input  logic         dither_en,
    output logic         run,
    output logic [3:0]   sel,
    output logic [15:0]  en,
    output logic [127:0] dcv,
    output logic [127:0] itp,
    output logic         dith,
    output logic [3:0]   n,
    output logic [7:0]   fcode,
    output logic         lock_seen
);
    // lock window 1/16 UI in the 16 fractional bits of e
    localparam logic signed [27:0] LOCK_WINDOW = 28'sd4096;

    logic [6:0]   count_ckr;
    logic [127:0] q_held;
    logic [6:0]   count_held;
    logic         sample_valid;
    logic         run_before;

    logic [7:0]         taps;
    logic signed [27:0] phase_error;
    logic               primed;
    logic [19:0]        fine_code;
    logic [7:0]         code_next;
    logic [127:0]       dcv_next;
    logic [127:0]       itp_next;
    logic [15:0]        en_next;
    logic [3:0]         lock_count;

    // count capture on CKR
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n)
            count_ckr <= '0;
        else
            count_ckr <= cnt;
    end

    // CKR can follow FREF_B by as little as half a CKV period, so Q and the
    // captured count are taken on the falling edge, half a reference period on.
    always_ff @(negedge fref_b or negedge rst_n) begin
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

    // data path
    tdc_decoder decoder (
        .q    (q_held),
        .taps (taps)
    );

    phase_detector detector (
        .clk          (fref_b),
        .rst_n        (rst_n),
        .sample_valid (sample_valid),
        .taps         (taps),
        .count        (count_held),
        .ratio        (n),
        .tv_inv       (tv_inv),
        .phase_error  (phase_error),
        .primed       (primed)
    );

    pi_filter filter (
        .clk         (fref_b),
        .rst_n       (rst_n),
        .update      (sample_valid),
        .phase_error (phase_error),
        .kp          (kp),
        .ki          (ki),
        .norm        (norm),
        .preset_f    (preset_f),
        .fine_code   (fine_code)
    );

    // The modulator runs whenever the ring does, so a preset fraction is
    // dithered from the first cycle, before the loop takes its first sample.
    sigma_delta modulator (
        .clk       (fref_b),
        .rst_n     (rst_n),
        .update    (run),
        .fine_code (fine_code),
        .code      (code_next)
    );

    code_encoder encoder (
        .fine   (code_next),
        .coarse (preset_k),
        .dcv    (dcv_next),
        .itp    (itp_next),
        .en     (en_next)
    );

    dither_prbs prbs (
        .clk    (fref_b),
        .rst_n  (rst_n),
        .enable (dither_en),
        .dith   (dith)
    );

    // code and control registers
    always_ff @(posedge fref_b or negedge rst_n) begin
        if (!rst_n) begin
            run        <= 1'b0;
            run_before <= 1'b0;
            sel        <= '0;
            en         <= '0;
            dcv        <= '0;
            itp        <= '0;
            fcode      <= '0;
            n          <= 4'd8;
        end else begin
            run        <= run_en;
            run_before <= run;
            sel        <= preset_k;
            en         <= en_next;
            dcv        <= dcv_next;
            itp        <= itp_next;
            fcode      <= code_next;
            if (ndiv >= 4'd8 && ndiv <= 4'd12)
                n <= ndiv;
        end
    end

    // lock seen, sticky until reset
    always_ff @(posedge fref_b or negedge rst_n) begin
        if (!rst_n) begin
            lock_count <= '0;
            lock_seen  <= 1'b0;
        end else if (sample_valid && primed && phase_error < LOCK_WINDOW && phase_error > -LOCK_WINDOW) begin
            if (lock_count == 4'd7)
                lock_seen <= 1'b1;
            else
                lock_count <= lock_count + 4'd1;
        end else begin
            lock_count <= '0;
        end
    end
endmodule
