`timescale 1ns / 1ps

// Proportional-integral filter from the phase error to the fine code F. Both
// gains already carry 1/KDCO, so the integrator holds F itself and the output
// is F = I + gain_p e, with 12 fractional bits and clamped to 0 .. 255. The
// integrator stops while F is clamped and the error pushes it further, so it
// does not wind up, and preset loads it with a fine code.
module pi_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               update,
    input  logic               preset,
    input  logic [19:0]        preset_code,
    input  logic signed [27:0] phase_error,
    input  logic [15:0]        gain_p,
    input  logic [19:0]        gain_i,
    output logic [19:0]        fine_code,
    output logic [31:0]        integral
);
    // error into the filter held within 32 UI, 16 fractional bits
    localparam logic signed [27:0] ERROR_LIMIT = 28'sd2097151;
    // integrator with 24 fractional bits, F with 12
    localparam logic signed [35:0] INTEGRAL_MAX = 36'sd255 <<< 24;
    localparam logic signed [29:0] CODE_MAX = 30'sd255 <<< 12;

    logic signed [21:0] error_in;
    logic signed [38:0] proportional;
    logic signed [42:0] step_wide;
    logic signed [35:0] step;
    logic signed [35:0] integral_sum;
    logic signed [35:0] integral_next;
    logic signed [29:0] code_sum;
    logic               clamped_high;
    logic               clamped_low;

    assign error_in = phase_error > ERROR_LIMIT  ? ERROR_LIMIT[21:0]
                    : phase_error < -ERROR_LIMIT ? -ERROR_LIMIT[21:0]
                    : phase_error[21:0];

    // integrator step and saturation
    always_comb begin
        step_wide    = $signed({1'b0, gain_i}) * error_in;
        step         = update ? 36'(step_wide >>> 8) : 36'sd0;
        integral_sum = $signed({4'd0, integral}) + step;
        if (integral_sum > INTEGRAL_MAX)
            integral_next = INTEGRAL_MAX;
        else if (integral_sum < 0)
            integral_next = '0;
        else
            integral_next = integral_sum;
    end

    // proportional path and clamp of F
    assign proportional = $signed({1'b0, gain_p}) * error_in;
    assign code_sum     = 30'(integral_next >>> 12) + 30'(proportional >>> 10);
    assign clamped_high = code_sum > CODE_MAX;
    assign clamped_low  = code_sum < 0;
    assign fine_code    = clamped_high ? CODE_MAX[19:0] : clamped_low ? 20'd0 : code_sum[19:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integral <= '0;
        else if (preset)
            integral <= {preset_code, 12'd0};
        else if (update && !(clamped_high && step > 0) && !(clamped_low && step < 0))
            integral <= integral_next[31:0];
    end
endmodule
