`timescale 1ns / 1ps

// Proportional-integral filter on the phase error, scaled by 1/KDCO into fine
// codes around the preset: F = preset_f + (kp e + sum of ki e) x norm. The
// preset and F have 12 fractional bits, and F is clamped to 0 .. 255. The integrator stops while F is
// clamped and the error pushes it further, so it does not wind up.
module pi_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               update,
    input  logic signed [27:0] phase_error,
    input  logic [11:0]        kp,
    input  logic [11:0]        ki,
    input  logic [15:0]        norm,
    input  logic [19:0]        preset_f,
    output logic [19:0]        fine_code
);
    // integrator in UI per cycle with 32 fractional bits, held within 256
    localparam logic signed [41:0] INTEGRAL_MAX = (42'sd1 <<< 40) - 42'sd1;
    localparam logic signed [41:0] INTEGRAL_MIN = -(42'sd1 <<< 40);
    // filter output with 20 fractional bits, held within 512
    localparam logic signed [33:0] OUTPUT_MAX = (34'sd1 <<< 29) - 34'sd1;
    localparam logic signed [33:0] OUTPUT_MIN = -(34'sd1 <<< 29);
    localparam logic signed [33:0] CODE_MAX = 34'sd255 <<< 12;

    logic signed [40:0] integral;

    logic signed [40:0] integral_step;
    logic signed [41:0] integral_sum;
    logic signed [40:0] integral_next;
    logic signed [40:0] proportional;
    logic signed [45:0] proportional_wide;
    logic signed [45:0] integral_wide;
    logic signed [45:0] filter_sum;
    logic signed [33:0] filter_coarse;
    logic signed [29:0] filter_out;
    logic signed [46:0] code_offset;
    logic signed [46:0] code_offset_shifted;
    logic signed [33:0] code_sum;
    logic               clamped_high;
    logic               clamped_low;

    // integrator step and saturation
    always_comb begin
        if (update)
            integral_step = $signed({1'b0, ki}) * phase_error;
        else
            integral_step = '0;
        integral_sum  = integral + integral_step;
        if (integral_sum > INTEGRAL_MAX)
            integral_next = INTEGRAL_MAX[40:0];
        else if (integral_sum < INTEGRAL_MIN)
            integral_next = INTEGRAL_MIN[40:0];
        else
            integral_next = integral_sum[40:0];
    end

    // filter output in UI per cycle
    always_comb begin
        proportional      = $signed({1'b0, kp}) * phase_error;
        proportional_wide = proportional;
        integral_wide     = integral_next;
        filter_sum        = (proportional_wide <<< 4) + integral_wide;
        filter_coarse = filter_sum[45:12];
        if (filter_coarse > OUTPUT_MAX)
            filter_out = OUTPUT_MAX[29:0];
        else if (filter_coarse < OUTPUT_MIN)
            filter_out = OUTPUT_MIN[29:0];
        else
            filter_out = filter_coarse[29:0];
    end

    // normalization to fine codes and clamp
    always_comb begin
        code_offset         = filter_out * $signed({1'b0, norm});
        code_offset_shifted = code_offset >>> 14;
        code_sum            = $signed({14'd0, preset_f}) + code_offset_shifted[33:0];
        clamped_high = code_sum > CODE_MAX;
        clamped_low  = code_sum < 0;
        if (clamped_high)
            fine_code = CODE_MAX[19:0];
        else if (clamped_low)
            fine_code = '0;
        else
            fine_code = code_sum[19:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integral <= '0;
        else if (update && !(clamped_high && integral_step > 0) && !(clamped_low && integral_step < 0))
            integral <= integral_next;
    end
endmodule
