`timescale 1ns / 1ps

// Measures TV, the CKV period in TDC taps, from the wraps of the TDC reading
// while the phase drifts open loop at a fixed code. Between two samples whose
// count steps differ by one, the tap step changes by exactly one period, so
// each such pair gives one estimate. TV is the mean of the last four estimates,
// with 8 fractional bits.
module period_estimator (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              collect,
    input  logic              stepped,
    input  logic signed [8:0] count_step,
    input  logic signed [8:0] tap_step,
    output logic [15:0]       period,
    output logic [2:0]        estimates
);
    localparam logic signed [9:0] ESTIMATE_MIN = 10'sd16;
    localparam logic signed [9:0] ESTIMATE_MAX = 10'sd255;

    logic              previous_ok;
    logic signed [8:0] count_previous;
    logic signed [8:0] tap_previous;

    // last four estimates, newest in history[0]
    logic [7:0]        history [3:0];

    logic signed [9:0] count_change;
    logic signed [9:0] tap_change;
    logic signed [9:0] estimate;
    logic              accepted;
    logic [9:0]        total;

    assign count_change = {count_step[8], count_step} - {count_previous[8], count_previous};
    assign tap_change   = {tap_step[8], tap_step} - {tap_previous[8], tap_previous};
    assign estimate     = count_change == 10'sd1 ? tap_change : -tap_change;
    assign accepted     = collect && stepped && previous_ok
                       && (count_change == 10'sd1 || count_change == -10'sd1)
                       && estimate >= ESTIMATE_MIN && estimate <= ESTIMATE_MAX;
    assign total        = {2'b00, history[0]} + {2'b00, history[1]} + {2'b00, history[2]} + {2'b00, history[3]};

    // sum of four estimates in taps, times 2^8 / 4
    assign period = {total, 6'd0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous_ok    <= 1'b0;
            count_previous <= '0;
            tap_previous   <= '0;
            estimates      <= '0;
            for (int i = 0; i < 4; i++)
                history[i] <= '0;
        end else begin
            previous_ok <= collect & stepped;
            if (stepped) begin
                count_previous <= count_step;
                tap_previous   <= tap_step;
            end
            if (clear) begin
                estimates <= '0;
                for (int i = 0; i < 4; i++)
                    history[i] <= '0;
            end else if (accepted) begin
                history[0] <= estimate[7:0];
                for (int i = 1; i < 4; i++)
                    history[i] <= history[i - 1];
                if (estimates != 3'd4)
                    estimates <= estimates + 3'd1;
            end
        end
    end
endmodule
