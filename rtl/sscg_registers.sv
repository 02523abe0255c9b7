`timescale 1ns / 1ps

// Register port on ck_ref. Reads are combinational from reg_addr; writes take effect on
// the edge that samples reg_we. lost_lock is sticky and cleared by writing 1 to its bit,
// and a loss of lock in the same cycle wins over the clear. A write outside the legal
// range of RATIO or SPREAD is dropped, and spread_en is set only while RATIO is 20 to 22.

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
    input  logic        p_clamped,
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
    output logic [15:0] spread_half,
    output logic        clamp_clear
);

    logic lost_lock;
    logic ratio_legal, spread_ratio, step_legal, half_legal;

    localparam logic [2:0] CTRL        = 3'd0;
    localparam logic [2:0] STATUS      = 3'd1;
    localparam logic [2:0] CODES       = 3'd2;
    localparam logic [2:0] RATIO       = 3'd3;
    localparam logic [2:0] SPREAD_STEP = 3'd4;
    localparam logic [2:0] SPREAD_HALF = 3'd5;

    // legal ranges
    localparam logic [15:0] RATIO_LOW        = 16'd17;
    localparam logic [15:0] RATIO_HIGH       = 16'd22;
    localparam logic [15:0] SPREAD_RATIO_LOW = 16'd20;
    localparam logic [15:0] STEP_HIGH        = 16'd4095;
    localparam logic [15:0] HALF_HIGH        = 16'd800;

    // The whole word is compared, so that a write of 276 is not taken as 20.
    assign ratio_legal  = reg_wdata >= (spread_en ? SPREAD_RATIO_LOW : RATIO_LOW) && reg_wdata <= RATIO_HIGH;
    assign spread_ratio = ratio >= SPREAD_RATIO_LOW[4:0];
    assign step_legal   = reg_wdata != 16'd0 && reg_wdata <= STEP_HIGH;
    assign half_legal   = reg_wdata != 16'd0 && reg_wdata <= HALF_HIGH;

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
            clamp_clear <= 1'b0;
        end else begin
            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        {manual, relock_en, enable} <= {reg_wdata[3:2], reg_wdata[0]};
                        spread_en <= reg_wdata[1] && spread_ratio;
                    end
                    CODES: {manual_band, manual_trim} <= reg_wdata[8:0];
                    RATIO: begin
                        if (ratio_legal)
                            ratio <= reg_wdata[4:0];
                    end
                    SPREAD_STEP: begin
                        if (step_legal)
                            spread_step <= reg_wdata;
                    end
                    SPREAD_HALF: begin
                        if (half_legal)
                            spread_half <= reg_wdata;
                    end
                    default: ;
                endcase
            end

            if (lost_lock_set)
                lost_lock <= 1'b1;
            else if (reg_we && reg_addr == STATUS && reg_wdata[3])
                lost_lock <= 1'b0;

            // p_clamped is held on ck_div, so its clear crosses as a toggle
            if (reg_we && reg_addr == STATUS && reg_wdata[7])
                clamp_clear <= ~clamp_clear;
        end
    end

    // reads
    always_comb begin
        case (reg_addr)
            CTRL:        reg_rdata = {12'd0, manual, relock_en, spread_en, enable};
            STATUS:      reg_rdata = {8'd0, p_clamped, spread_active, vctrl_low, vctrl_high, lost_lock, cal_fail,
                                      cal_done, locked};
            CODES:       reg_rdata = {7'd0, band, trim};
            RATIO:       reg_rdata = {11'd0, ratio};
            SPREAD_STEP: reg_rdata = spread_step;
            SPREAD_HALF: reg_rdata = spread_half;
            default:     reg_rdata = 16'd0;
        endcase
    end

endmodule
