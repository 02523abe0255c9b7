`timescale 1ns / 1ps

// Simulation wrapper that d_cosim loads in place of sscg_loop_top
module sscg_loop_cosim (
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

    sscg_loop_top core (
        .ck_div      (ck_div),
        .rst_n       (core_rst_n),
        .band_preset (band_preset),
        .trim_preset (trim_preset),
        .ratio       (ratio),
        .frac        (frac),
        .band        (band),
        .trim        (trim),
        .p           (p)
    );

endmodule
