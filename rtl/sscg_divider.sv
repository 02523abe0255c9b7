`timescale 1ns / 1ps

// Divider code on ck_div: the MMD divides by 16 + p, and p is the integer ratio plus the
// MASH output, held to 0..15. The integer passes a delay line as long as the MASH's path,
// so that the integer and the fraction of one ratio code reach p on the same edge and a
// switch from 20 + 0 to 19 + (1 - 2^-24) makes no phase step. p is registered on the
// rising edge of ck_div, so it changes just after the divider's own edge and is stable
// when the MMD loads it late in the cycle.

module sscg_divider (
    input  logic               ck_div,
    input  logic               rst_n,
    input  logic [4:0]         ratio,
    input  logic [23:0]        fraction,
    input  logic               mash_enable,
    output logic [3:0]         p,
    output logic signed [26:0] phase
);

    localparam int         DELAY         = 4;      // fraction to the MASH output register
    localparam logic [4:0] RATIO_NOMINAL = 5'd20;
    localparam logic [3:0] P_NOMINAL     = 4'd4;     // ratio 20

    logic signed [3:0]         mash_out;
    logic signed [6:0]         p_next;
    logic [DELAY-1:0][4:0]     ratio_line;
    logic [4:0]                ratio_rounded;

    sscg_mash #(.WIDTH(24)) mash (
        .clk    (ck_div),
        .rst_n  (rst_n),
        .enable (mash_enable),
        .frac   (fraction),
        .out    (mash_out),
        .phase  (phase)
    );

    // A stopped MASH clears the line too. Every stage then takes the ratio rounded to the
    // nearest integer, because the stop rule stops it on a code just below the ratio.
    assign ratio_rounded = ratio + 5'(fraction[23]);

    always_ff @(posedge ck_div or negedge rst_n) begin
        if (!rst_n)
            ratio_line <= {DELAY{RATIO_NOMINAL}};
        else if (!mash_enable)
            ratio_line <= {DELAY{ratio_rounded}};
        else
            ratio_line <= {ratio_line[DELAY-2:0], ratio};
    end

    assign p_next = $signed({2'b00, ratio_line[DELAY-1]}) - 7'sd16 + 7'(mash_out);

    always_ff @(posedge ck_div or negedge rst_n) begin
        if (!rst_n)
            p <= P_NOMINAL;
        else if (p_next < 0)
            p <= 4'd0;
        else if (p_next > 7'sd15)
            p <= 4'd15;
        else
            p <= p_next[3:0];
    end

endmodule
