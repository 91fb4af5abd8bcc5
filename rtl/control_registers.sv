`timescale 1ns / 1ps

// Register block of ctrl, written on the rising FREF_B edge and read
// combinationally. It runs on the ungated clock, so it takes writes in standby.
// start, lol_clear and load are strobes that act on the edge of their write.
module control_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [31:0] wdata,
    input  logic        lock,
    input  logic        lol,
    input  logic        cal_fail,
    input  logic        cal_valid,
    input  logic [3:0]  state,
    input  logic [3:0]  coarse,
    input  logic [19:0] fine,
    input  logic [15:0] kdco,
    input  logic [15:0] period,
    output logic        start,
    output logic        lol_clear,
    output logic        load,
    output logic        ratio_write,
    output logic        standby,
    output logic        dither,
    output logic        open_loop,
    output logic [3:0]  ratio,
    output logic [7:0]  gain,
    output logic [3:0]  coarse_load,
    output logic [19:0] fine_load,
    output logic [15:0] kdco_load,
    output logic [15:0] period_load,
    output logic [31:0] rdata
);
    localparam logic [3:0] CTRL   = 4'd0;
    localparam logic [3:0] NDIV   = 4'd1;
    localparam logic [3:0] GAIN   = 4'd2;
    localparam logic [3:0] STATUS = 4'd3;
    localparam logic [3:0] COARSE = 4'd4;
    localparam logic [3:0] FINE   = 4'd5;
    localparam logic [3:0] KDCO   = 4'd6;
    localparam logic [3:0] TV     = 4'd7;

    // Kp = 0.165 and Ki = 2.5e-3
    localparam logic [7:0] GAIN_RESET = 8'h88;

    logic control_write;

    assign control_write = write && address == CTRL;
    assign start         = control_write & wdata[0];
    assign lol_clear     = control_write & wdata[2];
    assign load          = control_write & wdata[4];
    assign ratio_write   = write && address == NDIV;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            standby     <= 1'b0;
            dither      <= 1'b1;
            open_loop   <= 1'b0;
            ratio       <= 4'd8;
            gain        <= GAIN_RESET;
            coarse_load <= '0;
            fine_load   <= '0;
            kdco_load   <= '0;
            period_load <= '0;
        end else if (write) begin
            case (address)
                CTRL: begin
                    standby   <= wdata[1];
                    dither    <= wdata[3];
                    open_loop <= wdata[5];
                end
                NDIV:
                    if (wdata[3:0] >= 4'd8 && wdata[3:0] <= 4'd12)
                        ratio <= wdata[3:0];
                GAIN:   gain        <= wdata[7:0];
                COARSE: coarse_load <= wdata[3:0];
                FINE:   fine_load   <= wdata[19:0];
                KDCO:   kdco_load   <= wdata[15:0];
                TV:     period_load <= wdata[15:0];
                default: ;
            endcase
        end
    end

    always_comb begin
        case (address)
            CTRL:    rdata = {26'd0, open_loop, 1'b0, dither, 1'b0, standby, 1'b0};
            NDIV:    rdata = {28'd0, ratio};
            GAIN:    rdata = {24'd0, gain};
            STATUS:  rdata = {24'd0, state, cal_valid, cal_fail, lol, lock};
            COARSE:  rdata = {28'd0, coarse};
            FINE:    rdata = {12'd0, fine};
            KDCO:    rdata = {16'd0, kdco};
            TV:      rdata = {16'd0, period};
            default: rdata = '0;
        endcase
    end
endmodule
