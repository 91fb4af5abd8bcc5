`timescale 1ns / 1ps

// Accumulates the phase error e in UI (16 fractional bits) from the count
// change against N and the change of the TDC reading scaled by 1/TV. The first
// valid sample after an invalid one only records the references and gives
// e = 0. A positive e means the DCO phase leads.
module phase_detector (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               sample_valid,
    input  logic [7:0]         taps,
    input  logic [6:0]         count,
    input  logic [3:0]         ratio,
    input  logic [15:0]        tv_inv,
    output logic signed [27:0] phase_error,
    output logic               primed
);
    localparam logic signed [29:0] ERROR_MAX = 30'sd134217727;
    localparam logic signed [29:0] ERROR_MIN = -30'sd134217728;

    logic [7:0]         taps_prev;
    logic signed [8:0]  edges_prev;
    logic signed [27:0] error_prev;

    logic [6:0]         wrap_edges;
    logic signed [8:0]  edges;
    logic signed [8:0]  span;
    logic signed [8:0]  edge_step;
    logic signed [8:0]  count_step;
    logic signed [8:0]  tap_step;
    logic signed [25:0] fraction_step;
    logic signed [29:0] count_term;
    logic signed [29:0] error_sum;

    // CKV edges modulo 8N
    always_comb begin
        span  = $signed({2'b00, ratio, 3'b000});
        wrap_edges = count[6:4] * ratio;
        edges = $signed({2'b00, wrap_edges}) + $signed({5'd0, ratio})
              - 9'sd1 - $signed({5'd0, count[3:0]});

        edge_step = edges - edges_prev;
        if (edge_step < 0)
            edge_step = edge_step + span;
        else if (edge_step >= span)
            edge_step = edge_step - span;
        count_step = edge_step - $signed({5'd0, ratio});
    end

    // phase step in UI, 16 fractional bits
    always_comb begin
        tap_step      = $signed({1'b0, taps}) - $signed({1'b0, taps_prev});
        fraction_step = tap_step * $signed({1'b0, tv_inv});
        count_term    = {{5{count_step[8]}}, count_step, 16'd0};
        error_sum     = error_prev + count_term - fraction_step;
    end

    always_comb begin
        if (!sample_valid)
            phase_error = error_prev;
        else if (!primed)
            phase_error = '0;
        else if (error_sum > ERROR_MAX)
            phase_error = ERROR_MAX[27:0];
        else if (error_sum < ERROR_MIN)
            phase_error = ERROR_MIN[27:0];
        else
            phase_error = error_sum[27:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            taps_prev  <= '0;
            edges_prev <= '0;
            error_prev <= '0;
            primed     <= 1'b0;
        end else if (!sample_valid) begin
            primed <= 1'b0;
        end else begin
            taps_prev  <= taps;
            edges_prev <= edges;
            error_prev <= phase_error;
            primed     <= 1'b1;
        end
    end
endmodule
