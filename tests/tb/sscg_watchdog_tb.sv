`timescale 1ns / 1ps

// Reference watchdog against ck_div edges that carry the MASH phase error: false alarms
// with the reference running, over a fixed offset of the ck_div edges (+offset_ps=N).
// +stop_at=N stops the reference after N cycles and prints the ck_div cycles to the alarm.
module sscg_watchdog_tb;

    localparam real VCO_PERIOD = 1.0;     // ns, at 1 GHz
    localparam real MODULUS = 16777216.0;

    logic        ref_clk = 1'b0;
    logic        ck_div = 1'b0;
    logic        rst_n = 1'b0;
    logic [1:0]  ref_phase;
    logic        alarm, ref_lost;
    logic signed [3:0]  mash_out;
    logic signed [26:0] phase;

    integer cycles, offset_ps, stop_at, stopped_cycle = -1, alarms = 0, cycle;
    real    edge_at;

    // the spread's mean ratio 19.95 gives the fraction 0.95
    sscg_mash #(.WIDTH(24)) mash (
        .clk    (ck_div),
        .rst_n  (rst_n),
        .enable (1'b1),
        .frac   (24'hF33333),
        .out    (mash_out),
        .phase  (phase)
    );

    sscg_ref_watchdog dut (
        .ck_div     (ck_div),
        .rst_n      (rst_n),
        .ref_toggle (ref_phase[1]),
        .ack        (1'b0),
        .alarm      (alarm),
        .ref_lost   (ref_lost)
    );

    always #10 if (stopped_cycle < 0) ref_clk = ~ref_clk;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            ref_phase <= '0;
        else
            ref_phase <= ref_phase + 2'd1;

    always @(posedge ref_lost) begin
        alarms++;
        if (stopped_cycle >= 0)
            $display("alarm %0d ck_div cycles after the reference stopped", cycle - stopped_cycle);
    end

    initial begin
        if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("offset_ps=%d", offset_ps))
            $fatal(1, "needs +cycles=N +offset_ps=N");
        if (!$value$plusargs("stop_at=%d", stop_at))
            stop_at = -1;
        #35 rst_n = 1'b1;

        // each ck_div edge sits at its mean place plus the offset and the running phase error
        edge_at = 110.0;   // on a reference rising edge, as in lock
        for (cycle = 0; cycle < cycles; cycle++) begin
            if (cycle == stop_at)
                stopped_cycle = cycle;
            #(edge_at + offset_ps / 1000.0 + VCO_PERIOD * phase / MODULUS - $realtime) ck_div = 1'b1;
            #8 ck_div = 1'b0;
            edge_at += 20.0;
        end
        $display("offset %0d ps: alarms %0d in %0d cycles", offset_ps, alarms, cycles);
        $finish;
    end

endmodule
