`timescale 1ns / 1ps

// Ratio and spread settings from ck_ref into ck_div as one word, by request and
// acknowledge. The reference side copies a changed word into sent and flips req; the
// divider side takes sent whole once it sees req change, and flips ack back. sent is held
// until ack returns, so it is stable whenever the divider side reads it, and no setting
// ever crosses bit by bit (a ratio written from 19 to 20 would otherwise show 16 or 23).

module sscg_settings_cdc #(
    parameter int              WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    input  logic [WIDTH-1:0] settings,
    input  logic             ck_div,
    input  logic             div_rst_n,
    output logic [WIDTH-1:0] settings_div
);

    logic [WIDTH-1:0] sent;
    logic             req, ack, req_sync, ack_sync;

    // reference side
    sscg_sync ack_synchroniser (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (ack),
        .q     (ack_sync)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            sent <= RESET;
            req  <= 1'b0;
        end else if (req == ack_sync && settings != sent) begin
            sent <= settings;
            req  <= ~req;
        end
    end

    // divider side
    sscg_sync req_synchroniser (
        .clk   (ck_div),
        .rst_n (div_rst_n),
        .d     (req),
        .q     (req_sync)
    );

    always_ff @(posedge ck_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            settings_div <= RESET;
            ack          <= 1'b0;
        end else if (req_sync != ack) begin
            settings_div <= sent;
            ack          <= req_sync;
        end
    end

endmodule
