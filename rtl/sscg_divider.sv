`timescale 1ns / 1ps

// Divider code on ck_div: the MMD divides by 16 + p, and p is the integer ratio plus the
// MASH output, held to 0..15. p is registered on the rising edge of ck_div, so it changes
// just after the divider's own edge and is stable when the MMD loads it late in the cycle.

module sscg_divider (
    input  logic               ck_div,
    input  logic               rst_n,
    input  logic [4:0]         ratio,
    input  logic [23:0]        fraction,
    input  logic               mash_enable,
    output logic [3:0]         p,
    output logic signed [26:0] phase
);

    localparam logic [3:0] P_NOMINAL = 4'd4;   // ratio 20

    logic signed [3:0] mash_out;
    logic signed [6:0] p_next;

    sscg_mash #(.WIDTH(24)) mash (
        .clk    (ck_div),
        .rst_n  (rst_n),
        .enable (mash_enable),
        .frac   (fraction),
        .out    (mash_out),
        .phase  (phase)
    );

    assign p_next = $signed({2'b00, ratio}) - 7'sd16 + 7'(mash_out);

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
