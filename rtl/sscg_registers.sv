`timescale 1ns / 1ps

// Register port on ck_ref. Reads are combinational from reg_addr; writes take effect on
// the edge that samples reg_we. lost_lock is sticky and cleared by writing 1 to its bit,
// and a loss of lock in the same cycle wins over the clear.

module sscg_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // status and codes in use
    input  logic        locked,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        lost_lock_set,
    input  logic        spread_active,
    input  logic        vctrl_high,
    input  logic        vctrl_low,
    input  logic [3:0]  band,
    input  logic [4:0]  trim,

    // settings
    output logic        enable,
    output logic        spread_en,
    output logic        relock_en,
    output logic        manual,
    output logic [3:0]  manual_band,
    output logic [4:0]  manual_trim,
    output logic [4:0]  ratio,
    output logic [15:0] spread_step,
    output logic [15:0] spread_half
);

    logic lost_lock;

    localparam logic [2:0] CTRL        = 3'd0;
    localparam logic [2:0] STATUS      = 3'd1;
    localparam logic [2:0] CODES       = 3'd2;
    localparam logic [2:0] RATIO       = 3'd3;
    localparam logic [2:0] SPREAD_STEP = 3'd4;
    localparam logic [2:0] SPREAD_HALF = 3'd5;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b1;
            spread_en   <= 1'b0;
            relock_en   <= 1'b1;
            manual      <= 1'b0;
            manual_band <= 4'd8;
            manual_trim <= 5'd16;
            ratio       <= 5'd20;
            spread_step <= 16'd2097;
            spread_half <= 16'd800;
            lost_lock   <= 1'b0;
        end else begin
            if (reg_we) begin
                case (reg_addr)
                    CTRL:        {manual, relock_en, spread_en, enable} <= reg_wdata[3:0];
                    CODES:       {manual_band, manual_trim} <= reg_wdata[8:0];
                    RATIO:       ratio <= reg_wdata[4:0];
                    SPREAD_STEP: spread_step <= reg_wdata;
                    SPREAD_HALF: spread_half <= reg_wdata;
                    default:     ;
                endcase
            end

            if (lost_lock_set)
                lost_lock <= 1'b1;
            else if (reg_we && reg_addr == STATUS && reg_wdata[3])
                lost_lock <= 1'b0;
        end
    end

    // reads
    always_comb begin
        case (reg_addr)
            CTRL:        reg_rdata = {12'd0, manual, relock_en, spread_en, enable};
            STATUS:      reg_rdata = {9'd0, spread_active, vctrl_low, vctrl_high, lost_lock, cal_fail, cal_done, locked};
            CODES:       reg_rdata = {7'd0, band, trim};
            RATIO:       reg_rdata = {11'd0, ratio};
            SPREAD_STEP: reg_rdata = spread_step;
            SPREAD_HALF: reg_rdata = spread_half;
            default:     reg_rdata = 16'd0;
        endcase
    end

endmodule
