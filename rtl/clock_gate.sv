`timescale 1ns / 1ps

// Latch-based clock gate. The enable is taken while the clock is low and held
// while it is high, so the gated clock only ever gives whole pulses.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);
    logic enable_held;

    always_latch begin
        if (!clk)
            enable_held <= enable;
    end

    assign gated = clk & enable_held;
endmodule
