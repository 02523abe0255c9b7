`timescale 1ns / 1ps

// Reference watchdog on ck_div. The reference domain flips ref_toggle on every second
// ck_ref edge; after six ck_div cycles without a change ref_lost rises, and the top drops
// locked and cp_en with it at once. ref_lost falls only after the reference domain has
// answered with ack, which it raises once its own locked and cp_en are low, so the
// outputs never come back before the sequencer has taken over. An ack still high from
// the previous alarm is not taken as the answer to a new one.

module sscg_ref_watchdog (
    input  logic ck_div,
    input  logic rst_n,
    input  logic ref_toggle,
    input  logic ack,
    output logic ref_lost
);

    localparam logic [2:0] QUIET_LIMIT = 3'd6;

    logic       toggle_sync, toggle_last, change;
    logic       ack_sync, ack_was_low;
    logic [2:0] quiet;

    sscg_sync toggle_synchroniser (
        .clk   (ck_div),
        .rst_n (rst_n),
        .d     (ref_toggle),
        .q     (toggle_sync)
    );

    sscg_sync ack_synchroniser (
        .clk   (ck_div),
        .rst_n (rst_n),
        .d     (ack),
        .q     (ack_sync)
    );

    assign change = toggle_sync ^ toggle_last;

    always_ff @(posedge ck_div or negedge rst_n) begin
        if (!rst_n) begin
            toggle_last <= 1'b0;
            quiet       <= '0;
            ref_lost    <= 1'b0;
            ack_was_low <= 1'b1;
        end else begin
            toggle_last <= toggle_sync;

            // cycles since the last change
            if (change)
                quiet <= '0;
            else if (quiet != QUIET_LIMIT)
                quiet <= quiet + 3'd1;

            // alarm and its release
            if (!change && quiet == QUIET_LIMIT - 3'd1)
                ref_lost <= 1'b1;
            else if (ref_lost && ack_sync && ack_was_low)
                ref_lost <= 1'b0;

            if (!ack_sync)
                ack_was_low <= 1'b1;
            else if (!ref_lost)
                ack_was_low <= 1'b0;
        end
    end

endmodule
