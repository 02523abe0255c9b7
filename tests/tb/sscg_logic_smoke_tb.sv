`timescale 1ns / 1ps

// Smoke runs of sscg_logic on a crude plant: ck_div runs at f(band, trim) / (16 + p)
// until the pump is on, then at the reference's rate, and phase_err is set for the first
// 2 us after each hold release. +scenario= picks the run: normal (calibration, lock,
// watchdog, tracking, registers), settle (the last trim trial counts fast), unreachable
// (every code slow), no_lock (phase_err never clears), lost (phase_err held while locked),
// or spread_relock and spread_search (a loss of lock, or enable cleared and set again, with
// the spread running: the band search must wait until the spread has stopped).
module sscg_logic_smoke_tb;

    logic        ref_clk = 1'b0;
    logic        ck_div = 1'b0;
    logic        rst_n = 1'b0;
    logic [2:0]  reg_addr = 3'd1;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;
    logic        phase_err = 1'b0;
    logic        vctrl_high = 1'b0;
    logic        vctrl_low = 1'b0;
    logic        ref_running = 1'b1;

    logic [15:0] reg_rdata;
    logic        bias_en, fast, hold, cp_en, pfd_clear, locked;
    logic [3:0]  band, p;
    logic [4:0]  trim;

    integer failures = 0;
    real    release_time = -1.0, lock_time, drop_time, step_time, scale = 1.0;
    real    trim_time = 0.0, fast_settle = -1.0, start_time = -1.0, idle_time, band_time = -1.0;
    logic   stuck_err = 1'b0;
    string  scenario;

    sscg_logic dut (.*);

    // reference
    always #10 if (ref_running) ref_clk = ~ref_clk;

    // oscillator and divider: 5% a band, 2% a trim code; at mid trim band 5 lies 2.1% above
    // 1.0 GHz and band 4 2.8% below, so the search keeps band 5 and ends between trims 14 and 15
    function automatic real frequency(input logic [3:0] b, input logic [4:0] t);
        return scale * 0.8 * (1.05 ** b) * (1.02 ** (real'(t) - 16.0));
    endfunction

    // in lock the oscillator holds the reference's rate, with or without the reference
    always begin
        if (cp_en && !hold && release_time > 0)
            #10 ck_div = ~ck_div;
        else
            #((16.0 + p) / frequency(band, trim) / 2.0) ck_div = ~ck_div;
    end

    always @(negedge hold) release_time = $realtime;
    always @(trim) trim_time = $realtime;
    always @(negedge fast) fast_settle = $realtime - trim_time;
    always @(posedge ref_clk)
        phase_err <= stuck_err || (release_time > 0 && $realtime - release_time < 2000.0);

    task automatic check(input string what, input logic condition);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    task automatic write(input logic [2:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
        reg_addr = 3'd1;
    endtask

    task automatic normal();
        // calibration from reset
        wait (locked === 1'b1);
        lock_time = $realtime;
        $display("locked at %0.2f us, band %0d trim %0d, released at %0.2f us",
                 lock_time / 1000.0, band, trim, release_time / 1000.0);
        check("band 5 after search", band == 4'd5);
        check("trim 14 after search", trim == 5'd14);
        check("status locked and cal_done", reg_rdata[1:0] == 2'b11);
        check("lock within 20 us", lock_time < 20000.0);

        // reference stopped for 2 us
        #1000;
        @(negedge ref_clk);
        ref_running = 1'b0;
        drop_time = $realtime;
        wait (locked === 1'b0);
        $display("locked dropped %0.1f ns after the reference stopped", ($realtime - drop_time));
        check("locked drops within 200 ns", $realtime - drop_time < 200.0);
        check("pump off with locked", cp_en === 1'b0);
        #2000;
        ref_running = 1'b1;
        wait (locked === 1'b1);
        $display("relocked %0.2f us after the reference returned", ($realtime - drop_time - 2000.0) / 1000.0);
        check("codes kept over the pause", band == 4'd5 && trim == 5'd14);
        check("relock without a new search", $realtime - drop_time - 2000.0 < 4000.0);
        check("no lost_lock over the pause", reg_rdata[3] == 1'b0);

        // tracking: one step after 16 reports, then 4000 cycles ignored
        @(negedge ref_clk);
        vctrl_high = 1'b1;
        wait (trim == 5'd15);
        step_time = $realtime;
        wait (trim == 5'd16);
        $display("tracking steps %0.0f cycles apart", ($realtime - step_time) / 20.0);
        check("hold-off of 4000 cycles and 16 reports", ($realtime - step_time) / 20.0 > 4015.0
               && ($realtime - step_time) / 20.0 < 4020.0);
        vctrl_high = 1'b0;

        // ratio through the handshake, with no other code on the way
        fork
            write(3'd3, 16'd19);
            repeat (12) begin
                @(posedge ck_div);
                #1 check("p only 4 or 3 while RATIO moves from 20 to 19", p == 4'd4 || p == 4'd3);
            end
        join
        check("p follows RATIO 19", p == 4'd3);

        // manual codes
        write(3'd2, {7'd0, 4'd9, 5'd3});
        write(3'd0, 16'h000D);
        #5;
        reg_addr = 3'd2;
        #1;
        check("manual codes in use", band == 4'd9 && trim == 5'd3 && reg_rdata == {7'd0, 4'd9, 5'd3});

    endtask

    task automatic settle();
        wait (hold === 1'b0);
        $display("fast opened %0.0f cycles after the last trim change, band %0d trim %0d", fast_settle / 20.0, band, trim);
        check("final code below the last trial (even)", trim[0] == 1'b0);
        check("final code settles 8 cycles with fast high", fast_settle >= 160.0);
    endtask

    task automatic unreachable();
        wait (reg_rdata[2] === 1'b1);
        $display("cal_fail at %0.2f us, band %0d trim %0d", $realtime / 1000.0, band, trim);
        check("search ends on the top codes", band == 4'd15 && trim == 5'd31);
        check("hold kept, pump off, not locked", hold && !cp_en && !locked && reg_rdata[1:0] == 2'b00);
        #2000;
        check("still held 2 us later", hold && !cp_en && !locked);
    endtask

    task automatic no_lock();
        stuck_err = 1'b1;
        wait (hold === 1'b0);
        drop_time = $realtime;
        wait (reg_rdata[2] === 1'b1);
        $display("cal_fail %0.0f cycles after the hold release", ($realtime - drop_time) / 20.0);
        check("lock timeout after 400 cycles", ($realtime - drop_time) / 20.0 > 399.0
              && ($realtime - drop_time) / 20.0 < 403.0);
        check("never locked", !locked && reg_rdata[0] == 1'b0);
    endtask

    task automatic lost();
        wait (locked === 1'b1);
        #1000;
        @(negedge ref_clk);
        stuck_err = 1'b1;
        drop_time = $realtime;
        wait (locked === 1'b0);
        $display("lock lost %0.0f cycles after phase_err stuck", ($realtime - drop_time) / 20.0);
        check("three windows to lose lock", ($realtime - drop_time) / 20.0 > 128.0
              && ($realtime - drop_time) / 20.0 < 200.0);
        #40;
        check("lost_lock set and restart from step 1", reg_rdata[3] == 1'b1 && hold && fast && !cp_en);
        stuck_err = 1'b0;
        wait (locked === 1'b1);
        check("relocked with lost_lock still set", reg_rdata[3] == 1'b1);
        write(3'd1, 16'h0008);
        #1;
        check("lost_lock cleared by writing 1", reg_rdata[3] == 1'b0);
    endtask

    // first band search after the restart that spread_stop() makes
    always @(dut.sequencer.state)
        if (start_time > 0 && band_time < 0 && dut.sequencer.state.name() == "BAND")
            band_time = $realtime;

    task automatic spread_stop(input logic relock);
        wait (locked === 1'b1);
        write(3'd0, 16'h0007);
        wait (dut.spreading === 1'b1);
        #40000;
        check("spread allowed and running while locked", dut.spread_allowed && dut.spreading);

        // lock lost, or enable cleared and set again, half way into a triangle
        @(negedge ref_clk);
        if (relock) begin
            stuck_err = 1'b1;
        end else begin
            write(3'd0, 16'h0006);
            write(3'd0, 16'h0007);
        end
        wait (dut.sequencer.state.name() == "START");
        start_time = $realtime;
        stuck_err = 1'b0;
        #2100;
        check("spread still stopping when START's 100 cycles end", dut.spreading === 1'b1);
        check("spread no longer allowed", dut.spread_allowed === 1'b0);
        // a band search that does not wait can relock in time for the spread to run on
        fork
            wait (dut.spreading_seen === 1'b0);
            #60000;
        join_any
        disable fork;
        idle_time = dut.spreading_seen === 1'b0 ? $realtime : 1.0e12;
        wait (band_time > 0);
        $display("band search %0.0f cycles after START, %0.0f after spread_idle",
                 (band_time - start_time) / 20.0, (band_time - idle_time) / 20.0);
        check("band search only after spread_idle", band_time > idle_time && band_time - idle_time <= 40.0);
        check("p at the ratio in the band search", p == 4'd4);
        wait (locked === 1'b1);
        check("relocked", reg_rdata[1:0] == 2'b11);
    endtask

    initial begin
        if (!$value$plusargs("scenario=%s", scenario))
            scenario = "normal";
        if (scenario == "unreachable")
            scale = 0.3;
        else if (scenario == "settle")
            scale = 1.015;
        #33 rst_n = 1'b1;
        if (scenario == "normal")
            normal();
        else if (scenario == "settle")
            settle();
        else if (scenario == "unreachable")
            unreachable();
        else if (scenario == "no_lock")
            no_lock();
        else if (scenario == "lost")
            lost();
        else if (scenario == "spread_relock")
            spread_stop(1'b1);
        else if (scenario == "spread_search")
            spread_stop(1'b0);
        else
            $fatal(1, "no scenario %s", scenario);
        $display("smoke_failures = %0d", failures);
        $finish;
    end

    initial begin
        #200000;
        $display("FAIL: time-out");
        $display("smoke_failures = %0d", failures + 1);
        $finish;
    end

endmodule
