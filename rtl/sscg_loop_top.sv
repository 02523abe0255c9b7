`timescale 1ns / 1ps

// Divider control for the transistor loop: the MASH 1-1-1 dithers the ratio around
// ratio + frac / 2^24, and the band and trim codes pass straight through from their
// presets. The MMD divides by 16 + p, so p = ratio + mash - 16, held to 0..15.
// Everything runs on ck_div, and p changes just after the rising edge of ck_div so
// that it is stable long before the MMD loads its next ratio late in the cycle.

module sscg_loop_top (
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

    localparam logic [3:0] P_NOMINAL = 4'd4;   // ratio 20

    logic signed [3:0] mash_out;
    logic signed [6:0] p_next;

    assign band = band_preset;
    assign trim = trim_preset;

    mash111 #(.WIDTH(24)) mash (
        .clk    (ck_div),
        .rst_n  (rst_n),
        .enable (1'b1),
        .frac   (frac),
        .out    (mash_out)
    );

    assign p_next = $signed({2'b00, ratio}) - 7'sd16 + $signed({{3{mash_out[3]}}, mash_out});

    always_ff @(posedge ck_div or negedge rst_n) begin
        if (!rst_n)
            p <= P_NOMINAL;
        else if (p_next < 0)
            p <= 4'd0;
        else if (p_next > 15)
            p <= 4'd15;
        else
            p <= p_next[3:0];
    end

endmodule
