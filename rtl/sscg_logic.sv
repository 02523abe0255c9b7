`timescale 1ns / 1ps

// Control logic of the clock IP, in two clock domains. The ck_ref domain holds the
// registers and the sequencer; the ck_div domain holds the triangle profile and the
// divider code with its MASH, the edge counter for the frequency windows and the
// reference watchdog. Every signal that crosses passes a two-flop synchroniser: single
// bits directly, the edge count as a Gray code, and the ratio and spread settings as one
// word by request and acknowledge. The spread runs while the sequencer reports lock, and
// the sequencer waits for it to stop before a band search.

module sscg_logic (
    input  logic        ref_clk,
    input  logic        ck_div,
    input  logic        rst_n,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    input  logic        phase_err,
    input  logic        vctrl_high,
    input  logic        vctrl_low,
    output logic        bias_en,
    output logic        fast,
    output logic        hold,
    output logic        cp_en,
    output logic        pfd_clear,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic [3:0]  p,
    output logic        locked
);

    localparam int          SETTINGS_WIDTH = 38;
    localparam logic [37:0] SETTINGS_RESET = {1'b0, 16'd2097, 16'd800, 5'd20};

    logic        ref_rst_n, div_rst_n;

    // ck_ref domain
    logic        enable, spread_en, relock_en, manual, lost_lock_set;
    logic [3:0]  manual_band;
    logic [4:0]  manual_trim, ratio;
    logic [15:0] spread_step, spread_half;
    logic        phase_err_sample, phase_err_seen;
    logic        vctrl_high_seen, vctrl_low_seen;
    logic [7:0]  edges_gray_seen, edges_seen;
    logic        alarm_seen, watchdog_ack, ref_lost_seen;
    logic [1:0]  ref_phase;
    logic        clear_en, locked_ref, cp_en_ref, cal_done, cal_fail;
    logic        spread_allowed, spreading_seen;

    // ck_div domain
    logic [7:0]  edges_gray;
    logic        alarm, ref_lost;
    logic [37:0] settings_div;
    logic        spread_allowed_div, spreading;
    logic [28:0] ratio_code;
    logic        mash_enable;
    logic signed [26:0] mash_phase;

    // resets
    sscg_reset_sync ref_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (ref_rst_n)
    );

    sscg_reset_sync div_reset (
        .clk        (ck_div),
        .rst_n      (rst_n),
        .rst_sync_n (div_rst_n)
    );

    // phase_err: sampled on the falling edge, just as the clear starts, then resynchronised
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            phase_err_sample <= 1'b0;
        else
            phase_err_sample <= phase_err;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            phase_err_seen <= 1'b0;
        else
            phase_err_seen <= phase_err_sample;
    end

    // The clear covers the second half of every reference cycle. clear_en changes just
    // after the rising edge, while ref_clk is high, so the gate cannot glitch.
    assign pfd_clear = clear_en & ~ref_clk;

    // monitor, edge count and watchdog into ck_ref
    sscg_sync #(.WIDTH(2)) monitor_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     ({vctrl_high, vctrl_low}),
        .q     ({vctrl_high_seen, vctrl_low_seen})
    );

    sscg_sync #(.WIDTH(8)) edges_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (edges_gray),
        .q     (edges_gray_seen)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            edges_seen <= '0;
        end else begin
            for (int i = 0; i < 8; i++)
                edges_seen[i] <= ^(edges_gray_seen >> i);
        end
    end

    sscg_sync watchdog_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (alarm),
        .q     (alarm_seen)
    );

    // an alarm is open here until the sequencer has copied it onto the answer
    assign ref_lost_seen = alarm_seen ^ watchdog_ack;

    sscg_sync spreading_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (spreading),
        .q     (spreading_seen)
    );

    // watchdog toggle, flipped on every second reference edge
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_phase <= '0;
        else
            ref_phase <= ref_phase + 2'd1;
    end

    // registers and sequencer
    sscg_registers registers (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .locked        (locked_ref & ~ref_lost_seen),
        .cal_done      (cal_done),
        .cal_fail      (cal_fail),
        .lost_lock_set (lost_lock_set),
        .spread_active (spreading_seen),
        .vctrl_high    (vctrl_high_seen),
        .vctrl_low     (vctrl_low_seen),
        .band          (band),
        .trim          (trim),
        .enable        (enable),
        .spread_en     (spread_en),
        .relock_en     (relock_en),
        .manual        (manual),
        .manual_band   (manual_band),
        .manual_trim   (manual_trim),
        .ratio         (ratio),
        .spread_step   (spread_step),
        .spread_half   (spread_half)
    );

    sscg_sequencer sequencer (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .enable        (enable),
        .relock_en     (relock_en),
        .manual        (manual),
        .manual_band   (manual_band),
        .manual_trim   (manual_trim),
        .phase_err     (phase_err_seen),
        .vctrl_high    (vctrl_high_seen),
        .vctrl_low     (vctrl_low_seen),
        .edges         (edges_seen),
        .spread_idle   (!spreading_seen),
        .ref_lost      (ref_lost_seen),
        .bias_en       (bias_en),
        .fast          (fast),
        .hold          (hold),
        .cp_en         (cp_en_ref),
        .clear_en      (clear_en),
        .band          (band),
        .trim          (trim),
        .locked        (locked_ref),
        .spread_allowed(spread_allowed),
        .cal_done      (cal_done),
        .cal_fail      (cal_fail),
        .lost_lock_set (lost_lock_set),
        .watchdog_ack  (watchdog_ack)
    );

    // settings into ck_div
    sscg_settings_cdc #(
        .WIDTH (SETTINGS_WIDTH),
        .RESET (SETTINGS_RESET)
    ) settings_cdc (
        .ref_clk      (ref_clk),
        .ref_rst_n    (ref_rst_n),
        .settings     ({spread_en, spread_step, spread_half, ratio}),
        .ck_div       (ck_div),
        .div_rst_n    (div_rst_n),
        .settings_div (settings_div)
    );

    // ck_div domain
    sscg_edge_counter edge_counter (
        .ck_div (ck_div),
        .rst_n  (div_rst_n),
        .gray   (edges_gray)
    );

    sscg_ref_watchdog watchdog (
        .ck_div     (ck_div),
        .rst_n      (div_rst_n),
        .ref_toggle (ref_phase[1]),
        .ack        (watchdog_ack),
        .alarm      (alarm),
        .ref_lost   (ref_lost)
    );

    // spread: the profile runs while spread_en is set and the sequencer is locked
    sscg_sync allowed_sync (
        .clk   (ck_div),
        .rst_n (div_rst_n),
        .d     (spread_allowed),
        .q     (spread_allowed_div)
    );

    sscg_spread_profile profile (
        .ck_div      (ck_div),
        .rst_n       (div_rst_n),
        .run         (settings_div[37] & spread_allowed_div),
        .ratio       (settings_div[4:0]),
        .step        (settings_div[36:21]),
        .half        (settings_div[20:5]),
        .phase       (mash_phase),
        .ratio_code  (ratio_code),
        .mash_enable (mash_enable),
        .spreading   (spreading)
    );

    sscg_divider divider (
        .ck_div      (ck_div),
        .rst_n       (div_rst_n),
        .ratio       (ratio_code[28:24]),
        .fraction    (ratio_code[23:0]),
        .mash_enable (mash_enable),
        .p           (p),
        .phase       (mash_phase)
    );

    // the watchdog drops the pump and locked at once, without waiting for ck_ref
    assign cp_en  = cp_en_ref & ~ref_lost;
    assign locked = locked_ref & ~ref_lost;

endmodule
