`timescale 1ns / 1ps

// Phase of the DCO against N times the reference, in UI. The integer part C
// sums the count change against N at every sample, and the fraction is the
// change of the TDC reading since the reference sample times 1/TV, so no
// rounding error accumulates. The first valid sample after an invalid one, or
// one with rezero set, becomes the new reference and gives e = 0. A positive
// e means the DCO phase leads.
module phase_detector (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               sample_valid,
    input  logic               rezero,
    input  logic [7:0]         taps,
    input  logic [6:0]         count,
    input  logic [3:0]         ratio,
    input  logic [15:0]        tv_inv,
    output logic signed [27:0] phase_error,
    output logic signed [11:0] phase_count,
    output logic signed [8:0]  count_step,
    output logic signed [8:0]  tap_step,
    output logic               stepped,
    output logic               measured
);
    localparam logic signed [12:0] COUNT_MAX = 13'sd2047;
    localparam logic signed [12:0] COUNT_MIN = -13'sd2047;
    localparam logic signed [29:0] ERROR_MAX = 30'sd134217727;
    localparam logic signed [29:0] ERROR_MIN = -30'sd134217728;

    logic               primed;
    logic [7:0]         taps_prev;
    logic signed [8:0]  edges_prev;
    logic [7:0]         taps_reference;
    logic signed [11:0] count_sum;
    logic signed [27:0] error_held;

    logic [6:0]         wrap_edges;
    logic signed [8:0]  edges;
    logic signed [8:0]  span;
    logic signed [8:0]  edge_step;
    logic signed [12:0] count_unclamped;
    logic signed [12:0] count_next;
    logic signed [8:0]  tap_offset;
    logic signed [25:0] fraction;
    logic signed [29:0] error_sum;
    logic signed [27:0] error_now;

    assign stepped  = sample_valid & primed;
    assign measured = stepped & ~rezero;

    // CKV edges modulo 8N
    assign span       = $signed({2'b00, ratio, 3'b000});
    assign wrap_edges = count[6:4] * ratio;
    assign edges      = $signed({2'b00, wrap_edges}) + $signed({5'd0, ratio})
                      - 9'sd1 - $signed({5'd0, count[3:0]});

    always_comb begin
        edge_step = edges - edges_prev;
        if (edge_step < 0)
            edge_step = edge_step + span;
        else if (edge_step >= span)
            edge_step = edge_step - span;
        count_step = edge_step - $signed({5'd0, ratio});
        tap_step   = $signed({1'b0, taps}) - $signed({1'b0, taps_prev});
    end

    // integer phase, held within 2047 UI
    assign count_unclamped = {count_sum[11], count_sum} + {{4{count_step[8]}}, count_step};
    assign count_next      = count_unclamped > COUNT_MAX ? COUNT_MAX
                           : count_unclamped < COUNT_MIN ? COUNT_MIN
                           : count_unclamped;

    // phase in UI with 16 fractional bits; tv_inv is 1/TV in 2^-20 UI per tap
    assign tap_offset = $signed({1'b0, taps}) - $signed({1'b0, taps_reference});
    assign fraction   = tap_offset * $signed({1'b0, tv_inv});
    assign error_sum  = ($signed(count_next) <<< 16) - (fraction >>> 4);
    assign error_now  = error_sum > ERROR_MAX ? ERROR_MAX[27:0]
                      : error_sum < ERROR_MIN ? ERROR_MIN[27:0]
                      : error_sum[27:0];

    assign phase_error = measured ? error_now : sample_valid ? 28'sd0 : error_held;
    assign phase_count = measured ? count_next[11:0] : sample_valid ? 12'sd0 : count_sum;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            primed         <= 1'b0;
            taps_prev      <= '0;
            edges_prev     <= '0;
            taps_reference <= '0;
            count_sum      <= '0;
            error_held     <= '0;
        end else if (!sample_valid) begin
            primed <= 1'b0;
        end else begin
            primed     <= 1'b1;
            taps_prev  <= taps;
            edges_prev <= edges;
            count_sum  <= phase_count;
            error_held <= phase_error;
            if (!measured)
                taps_reference <= taps;
        end
    end
endmodule
