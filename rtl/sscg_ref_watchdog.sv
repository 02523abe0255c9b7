`timescale 1ns / 1ps

// Reference watchdog on ck_div. The reference domain flips ref_toggle on every second
// ck_ref edge; after six ck_div cycles without a change the watchdog raises an alarm by
// flipping `alarm`, and ref_lost drops locked and cp_en in the top at once. The reference
// domain answers by copying the alarm onto `ack` once its own locked and cp_en are low,
// and ref_lost falls when the answer comes back. A new alarm is raised only once the last
// one has been answered, so an alarm that a stopped reference domain never saw stays open.

module sscg_ref_watchdog (
    input  logic ck_div,
    input  logic rst_n,
    input  logic ref_toggle,
    input  logic ack,
    output logic alarm,
    output logic ref_lost
);

    localparam logic [2:0] QUIET_LIMIT = 3'd6;

    logic       toggle_sync, toggle_last, change;
    logic       ack_sync, silent, answered;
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

    assign change   = toggle_sync ^ toggle_last;
    assign silent   = !change && quiet >= QUIET_LIMIT - 3'd1;
    assign answered = ack_sync == alarm;

    always_ff @(posedge ck_div or negedge rst_n) begin
        if (!rst_n) begin
            toggle_last <= 1'b0;
            quiet       <= '0;
            alarm       <= 1'b0;
            ref_lost    <= 1'b0;
        end else begin
            toggle_last <= toggle_sync;

            // cycles since the last change
            if (change)
                quiet <= '0;
            else if (quiet != QUIET_LIMIT)
                quiet <= quiet + 3'd1;

            // alarm, held until answered
            if (silent && answered)
                alarm <= ~alarm;
            ref_lost <= silent || !answered;
        end
    end

endmodule
