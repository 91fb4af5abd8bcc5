`timescale 1ns / 1ps

// Radix-4 restoring divider for 2^SHIFT / divisor with a 16-bit quotient. The
// first two quotient bits are formed on the start edge and two more on each of
// the next seven edges, so the quotient is complete on the seventh edge after
// start. The divisor must exceed 2^(SHIFT - 16).
module reciprocal #(
    parameter int SHIFT = 28
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] divisor,
    output logic [15:0] quotient,
    output logic        busy
);
    localparam logic [17:0] FIRST = 18'(1) << (SHIFT - 16);

    logic [15:0] denominator;
    logic [17:0] remainder;
    logic [2:0]  remaining;

    logic [15:0] step_divisor;
    logic [17:0] step_remainder;
    logic [17:0] shifted;
    logic [17:0] once;
    logic [17:0] twice;
    logic [17:0] thrice;
    logic [1:0]  digit;
    logic [17:0] remainder_next;

    // one radix-4 digit; the dividend below 2^SHIFT is zero
    always_comb begin
        step_divisor   = start ? divisor : denominator;
        step_remainder = start ? FIRST : remainder;
        shifted = step_remainder << 2;
        once    = {2'b00, step_divisor};
        twice   = {1'b0, step_divisor, 1'b0};
        thrice  = once + twice;
        if (shifted >= thrice) begin
            digit = 2'd3;
            remainder_next = shifted - thrice;
        end else if (shifted >= twice) begin
            digit = 2'd2;
            remainder_next = shifted - twice;
        end else if (shifted >= once) begin
            digit = 2'd1;
            remainder_next = shifted - once;
        end else begin
            digit = 2'd0;
            remainder_next = shifted;
        end
    end

    assign busy = remaining != 3'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            denominator <= '0;
            remainder   <= '0;
            remaining   <= '0;
            quotient    <= '0;
        end else if (start) begin
            denominator <= divisor;
            remainder   <= remainder_next;
            remaining   <= 3'd7;
            quotient    <= {14'd0, digit};
        end else if (busy) begin
            remainder <= remainder_next;
            remaining <= remaining - 3'd1;
            quotient  <= {quotient[13:0], digit};
        end
    end
endmodule
