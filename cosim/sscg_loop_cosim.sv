`timescale 1ns / 1ps

// Simulation wrapper that d_cosim loads around sscg_logic for the transistor loop
module sscg_loop_cosim (
    input  logic        ref_clk,
    input  logic        ck_div,
    input  logic        rst_n,
    input  logic [3:0]  band_preset,
    input  logic [4:0]  trim_preset,
    input  logic [4:0]  ratio,
    input  logic [23:0] frac,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic [3:0]  p
);

    localparam logic [2:0]  CTRL = 3'd0;
    localparam logic [2:0]  CODES = 3'd2;
    localparam logic [2:0]  RATIO = 3'd3;
    localparam logic [15:0] MANUAL_ENABLED = 16'h000D;   // manual, relock_en, enable

    // Power-on reset pulse at 1 ps to 2 ps. The shim sets every input to 0 before the
    // processes start, so a reset held low from time 0 is never seen as an edge and the
    // registers would stay unknown.
    logic [1:0] power_on = 2'd0;
    logic       core_rst_n;

    initial begin
        #0.001 power_on = 2'd1;
        #0.001 power_on = 2'd2;
    end

    assign core_rst_n = (power_on == 2'd0) ? 1'b1 : (power_on == 2'd1) ? 1'b0 : rst_n;

    // The presets are written through the register port after every reset release, on a
    // 100 GHz clock of the wrapper's own, so that the codes are in use within 0.1 ns
    // rather than after the five reference cycles the port would take.
    logic        writing = 1'b0, write_clk = 1'b0, core_ref;
    logic [2:0]  reg_addr = 3'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;

    task automatic tick();
        #0.005 write_clk = 1'b1;
        #0.005 write_clk = 1'b0;
    endtask

    task automatic write(input logic [2:0] address, input logic [15:0] data);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        tick();
        reg_we    = 1'b0;
    endtask

    always @(posedge core_rst_n) begin
        if (power_on == 2'd2) begin
            writing = 1'b1;
            repeat (3) tick();
            write(CTRL, MANUAL_ENABLED);
            write(CODES, {7'd0, band_preset, trim_preset});
            write(RATIO, {11'd0, ratio});
            writing = 1'b0;
        end
    end

    assign core_ref = writing ? write_clk : ref_clk;

    // The deck checks the MASH's codes at a fixed fraction, so the profile's ratio code and
    // the MASH's enable are forced from the presets, in place of the triangle.
    logic [28:0] ratio_code;

    assign ratio_code = {ratio, frac};

    initial begin
        force core.ratio_code  = ratio_code;
        force core.mash_enable = 1'b1;
    end

    sscg_logic core (
        .ref_clk    (core_ref),
        .ck_div     (ck_div),
        .rst_n      (core_rst_n),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (),
        .phase_err  (1'b0),
        .vctrl_high (1'b0),
        .vctrl_low  (1'b0),
        .bias_en    (),
        .fast       (),
        .hold       (),
        .cp_en      (),
        .pfd_clear  (),
        .band       (band),
        .trim       (trim),
        .p          (p),
        .locked     ()
    );

endmodule
