`timescale 1ns / 1ps

// Alarm and answer of the reference watchdog, with the reference toggle and the answer driven here.
module sscg_watchdog_handshake_tb;

    logic ck_div = 1'b0;
    logic rst_n = 1'b0;
    logic ref_toggle = 1'b0;
    logic ack = 1'b0;
    logic running = 1'b1;
    logic alarm, ref_lost;

    integer failures = 0, flips = 0, drops = 0;

    sscg_ref_watchdog dut (.*);

    always #8 ck_div = ~ck_div;
    always #40 if (running) ref_toggle = ~ref_toggle;
    always @(alarm) if (rst_n) flips++;
    always @(negedge ref_lost) if (rst_n) drops++;

    task automatic check(input string what, input logic condition);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    task automatic cycles(input integer n);
        repeat (n) @(posedge ck_div);
        #1;
    endtask

    initial begin
        #20 rst_n = 1'b1;

        // quiet while the reference runs
        cycles(50);
        check("no alarm with the reference running", flips == 0 && !ref_lost);

        // one alarm for a stop, held while unanswered
        running = 1'b0;
        cycles(10);
        check("alarm within ten cycles of the stop", flips == 1 && alarm && ref_lost);
        cycles(40);
        check("one alarm while unanswered", flips == 1 && ref_lost);

        // an answer with the reference still away raises the next alarm at once
        ack = alarm;
        cycles(6);
        check("new alarm after an answer to a stopped reference", flips == 2 && ref_lost && drops == 0);

        // back, and answered
        running = 1'b1;
        cycles(6);
        check("alarm held until answered", ref_lost);
        ack = alarm;
        cycles(4);
        check("released by the answer", !ref_lost && drops == 1);
        cycles(50);
        check("quiet after the release", flips == 2 && !ref_lost);

        // a stutter: back for a few flips without an answer, then away again
        running = 1'b0;
        cycles(10);
        running = 1'b1;
        cycles(12);
        running = 1'b0;
        cycles(30);
        check("stutter keeps the first alarm open", flips == 3 && ref_lost && drops == 1);
        running = 1'b1;
        cycles(6);
        ack = alarm;
        cycles(4);
        check("stutter released by its answer", !ref_lost && drops == 2);

        $display("handshake_failures = %0d", failures);
        $finish;
    end

endmodule
