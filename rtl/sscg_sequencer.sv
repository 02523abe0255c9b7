`timescale 1ns / 1ps

// Calibration and lock sequencer on ck_ref. From enable it starts the bias with the loop
// held, finds the band and then the trim by successive approximation on ck_div edge
// counts (the band whose count lies nearer the target, of the last slow and fast ones),
// releases the hold, and declares lock after a clean 64-cycle window. While
// locked it watches 64-cycle windows for loss of lock and steps the trim toward
// mid-window when the vctrl monitor reports for 16 cycles in a row. A reference
// watchdog alarm from the ck_div domain parks it with the pump off until the reference
// is back, and it then resumes at the hold release if calibration had completed. LOST
// and FAIL are left only through enable, with the pump off and the hold on.

module sscg_sequencer (
    input  logic       clk,
    input  logic       rst_n,

    // settings
    input  logic       enable,
    input  logic       relock_en,
    input  logic       manual,
    input  logic [3:0] manual_band,
    input  logic [4:0] manual_trim,

    // synchronised inputs
    input  logic       phase_err,
    input  logic       vctrl_high,
    input  logic       vctrl_low,
    input  logic [7:0] edges,
    input  logic       spread_idle,
    input  logic       ref_lost,

    // loop control
    output logic       bias_en,
    output logic       fast,
    output logic       hold,
    output logic       cp_en,
    output logic       clear_en,
    output logic [3:0] band,
    output logic [4:0] trim,

    // status
    output logic       locked,
    output logic       spread_allowed,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       lost_lock_set,
    output logic       watchdog_ack
);

    localparam logic [8:0]  START_LAST    = 9'd99;     // 100 cycles for the bias
    localparam logic [8:0]  SETTLE_LAST   = 9'd7;      // 8 cycles before each count
    localparam logic [8:0]  BAND_LAST     = 9'd31;     // band windows of 32 cycles
    localparam logic [8:0]  TRIM_LAST     = 9'd63;     // trim windows of 64 cycles
    localparam logic [8:0]  TIMEOUT_LAST  = 9'd399;    // lock within 400 cycles
    localparam logic [5:0]  WINDOW_LAST   = 6'd63;     // lock windows of 64 cycles
    localparam logic [7:0]  BAND_TARGET   = 8'd32;
    localparam logic [7:0]  TRIM_TARGET   = 8'd64;
    localparam logic [3:0]  RUN_LAST      = 4'd15;     // 16 monitor reports in a row
    localparam logic [11:0] HOLDOFF       = 12'd4000;  // five vgm time constants
    localparam logic [3:0]  BAND_FIRST    = 4'b1000;
    localparam logic [4:0]  TRIM_MID      = 5'b10000;

    typedef enum logic [3:0] {
        IDLE, START, BAND, TRIM, CONFIRM, FINAL, RELEASE, DETECT, LOCKED, LOST, FAIL, PAUSE
    } state_t;

    state_t     state;
    logic [8:0] timer;
    logic       counting;
    logic [4:0] bit_sel;
    logic [3:0] band_code;
    logic [4:0] trim_code;
    logic [7:0] start_edges, count;
    logic       band_slow, trim_slow, count_near, trim_far;
    logic [7:0] slow_count, fast_count, slow_now, fast_now;
    logic       band_up, zero_counted;
    logic [3:0] band_result;
    logic [4:0] trim_result;
    logic [5:0] window;
    logic       window_bad;
    logic [1:0] bad_windows;
    logic       resumed;
    logic [11:0] holdoff;
    logic [3:0] run_high, run_low;
    logic       parked;

    // window count and its comparisons
    assign count       = edges - start_edges;
    assign band_slow   = count < BAND_TARGET;
    assign trim_slow   = count < TRIM_TARGET;
    assign count_near  = count >= TRIM_TARGET - 8'd1 && count <= TRIM_TARGET + 8'd1;
    assign trim_far    = count < TRIM_TARGET - 8'd2 || count > TRIM_TARGET + 8'd2;
    assign band_result = band_slow ? band_code : band_code & ~bit_sel[3:0];

    // The last slow band and the one above it, the last that counted fast, are both counted
    // by the search; the one whose count lies nearer the target is kept, the slow one on a tie.
    // Band 0 is never counted by the search, so it gets a count of its own.
    assign slow_now    = state == BAND && (band_slow || zero_counted) ? count : slow_count;
    assign fast_now    = state == BAND && !band_slow && !zero_counted ? count : fast_count;
    assign band_up     = {1'b0, slow_now} + {1'b0, fast_now} < {BAND_TARGET, 1'b0};
    assign trim_result = trim_slow ? trim_code : trim_code & ~bit_sel;

    // The watchdog's alarm is answered only where the pump and locked are already low.
    assign parked = !cp_en && !locked && (state == PAUSE || state == IDLE || state == LOST || state == FAIL);

    // codes in use
    assign band = manual ? manual_band : band_code;
    assign trim = manual ? manual_trim : trim_code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            timer         <= '0;
            counting      <= 1'b0;
            bit_sel       <= '0;
            band_code     <= BAND_FIRST;
            trim_code     <= TRIM_MID;
            start_edges   <= '0;
            slow_count    <= '0;
            fast_count    <= '0;
            zero_counted  <= 1'b0;
            window        <= '0;
            window_bad    <= 1'b0;
            bad_windows   <= '0;
            resumed       <= 1'b0;
            holdoff       <= '0;
            run_high      <= '0;
            run_low       <= '0;
            bias_en       <= 1'b0;
            fast          <= 1'b0;
            hold          <= 1'b1;
            cp_en         <= 1'b0;
            clear_en      <= 1'b0;
            locked        <= 1'b0;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            lost_lock_set <= 1'b0;
            watchdog_ack  <= 1'b0;
        end else begin
            lost_lock_set <= 1'b0;
            if (ref_lost && parked)
                watchdog_ack <= ~watchdog_ack;
            timer         <= timer + 9'd1;

            if (!enable) begin
                state    <= IDLE;
                bias_en  <= 1'b0;
                fast     <= 1'b0;
                hold     <= 1'b1;
                cp_en    <= 1'b0;
                clear_en <= 1'b0;
                locked   <= 1'b0;
                cal_done <= 1'b0;
            end else if (ref_lost && state != IDLE && state != LOST && state != FAIL) begin
                // reference watchdog: pump off with vctrl held on the filter
                state  <= PAUSE;
                cp_en  <= 1'b0;
                locked <= 1'b0;
            end else begin
                case (state)
                    // step 1: bias on, loop held at vhold, trim at mid
                    IDLE, START: begin
                        if (state == IDLE) begin
                            state     <= START;
                            timer     <= '0;
                            bias_en   <= 1'b1;
                            fast      <= 1'b1;
                            hold      <= 1'b1;
                            cp_en     <= 1'b0;
                            clear_en  <= 1'b1;
                            locked    <= 1'b0;
                            cal_done  <= 1'b0;
                            cal_fail  <= 1'b0;
                            resumed   <= 1'b0;
                            band_code <= BAND_FIRST;
                            trim_code <= TRIM_MID;
                        end else if (timer == START_LAST && !spread_idle) begin
                            // A spread still running stops at its top and then by the stop
                            // rule, which can take 2600 ck_div cycles, so START waits for it.
                            timer <= START_LAST;
                        end else if (timer == START_LAST) begin
                            state     <= BAND;
                            if (manual)
                                state <= RELEASE;
                            timer     <= '0;
                            counting  <= 1'b0;
                            bit_sel   <= {1'b0, BAND_FIRST};
                            zero_counted <= 1'b0;
                        end
                    end

                    // step 2: band search over 32-cycle counts
                    BAND: begin
                        if (!counting) begin
                            if (timer == SETTLE_LAST) begin
                                counting    <= 1'b1;
                                timer       <= '0;
                                start_edges <= edges;
                            end
                        end else if (timer == BAND_LAST) begin
                            counting   <= 1'b0;
                            timer      <= '0;
                            slow_count <= slow_now;
                            fast_count <= fast_now;
                            if (!bit_sel[0]) begin
                                band_code <= band_result | bit_sel[4:1];
                                bit_sel   <= bit_sel >> 1;
                            end else if (band_result == 4'd0 && !zero_counted) begin
                                band_code    <= 4'd0;
                                zero_counted <= 1'b1;
                            end else begin
                                state     <= TRIM;
                                band_code <= band_result + {3'd0, band_result != 4'd15 && band_up};
                                bit_sel   <= TRIM_MID;
                                trim_code <= TRIM_MID;
                            end
                        end
                    end

                    // step 3: trim search over 64-cycle counts, ending on the last slow code
                    TRIM, CONFIRM: begin
                        if (!counting) begin
                            if (timer == SETTLE_LAST) begin
                                counting    <= 1'b1;
                                timer       <= '0;
                                start_edges <= edges;
                            end
                        end else if (timer == TRIM_LAST) begin
                            counting <= 1'b0;
                            timer    <= '0;
                            if (state == CONFIRM) begin
                                // bottom code, counted on its own
                                if (trim_far) begin
                                    state    <= FAIL;
                                    cal_fail <= 1'b1;
                                end else begin
                                    state <= RELEASE;
                                end
                            end else if (!bit_sel[0]) begin
                                trim_code <= trim_result | (bit_sel >> 1);
                                bit_sel   <= bit_sel >> 1;
                            end else begin
                                trim_code <= trim_result;
                                if (trim_result == 5'd0) begin
                                    // the search never counted code 0
                                    state <= CONFIRM;
                                end else if (trim_result == 5'd31 && trim_far) begin
                                    state    <= FAIL;
                                    cal_fail <= 1'b1;
                                end else begin
                                    state <= FINAL;
                                end
                            end
                        end
                    end

                    // The final code differs from the last trial when that counted fast, so it
                    // gets the same settling time with fast high before the filter slows.
                    FINAL: begin
                        if (timer == SETTLE_LAST)
                            state <= RELEASE;
                    end

                    // step 4: release the hold and start the pump
                    RELEASE: begin
                        state       <= DETECT;
                        timer       <= '0;
                        fast        <= 1'b0;
                        hold        <= 1'b0;
                        cp_en       <= 1'b1;
                        cal_done    <= 1'b1;
                        window      <= '0;
                        start_edges <= edges;
                    end

                    // step 5: 64 clean cycles with the count within one
                    DETECT: begin
                        if (phase_err) begin
                            window      <= '0;
                            start_edges <= edges;
                        end else if (window == WINDOW_LAST) begin
                            window      <= '0;
                            start_edges <= edges;
                        end else begin
                            window <= window + 6'd1;
                        end

                        if (!phase_err && window == WINDOW_LAST && count_near) begin
                            state       <= LOCKED;
                            locked      <= 1'b1;
                            resumed     <= 1'b0;
                            window_bad  <= 1'b0;
                            bad_windows <= '0;
                            holdoff     <= '0;
                            run_high    <= '0;
                            run_low     <= '0;
                        end else if (timer == TIMEOUT_LAST) begin
                            if (resumed) begin
                                // one full calibration before giving up
                                state <= IDLE;
                            end else begin
                                // the codes did not lock, so calibration counts as failed, not done
                                state    <= FAIL;
                                cp_en    <= 1'b0;
                                hold     <= 1'b1;
                                cal_done <= 1'b0;
                                cal_fail <= 1'b1;
                            end
                        end
                    end

                    // step 6: loss-of-lock windows and trim tracking
                    LOCKED: begin
                        if (window == WINDOW_LAST) begin
                            window      <= '0;
                            start_edges <= edges;
                            window_bad  <= 1'b0;
                            if (!(window_bad || phase_err || !count_near)) begin
                                bad_windows <= '0;
                            end else if (bad_windows != 2'd2) begin
                                bad_windows <= bad_windows + 2'd1;
                            end else begin
                                lost_lock_set <= 1'b1;
                                locked        <= 1'b0;
                                cp_en         <= 1'b0;
                                hold          <= 1'b1;
                                state         <= LOST;
                                if (relock_en)
                                    state <= IDLE;
                            end
                        end else begin
                            window     <= window + 6'd1;
                            window_bad <= window_bad | phase_err;
                        end

                        if (holdoff != 12'd0) begin
                            holdoff  <= holdoff - 12'd1;
                            run_high <= '0;
                            run_low  <= '0;
                        end else if (!manual) begin
                            run_high <= vctrl_high ? run_high + 4'd1 : 4'd0;
                            run_low  <= vctrl_low ? run_low + 4'd1 : 4'd0;
                            if (vctrl_high && run_high == RUN_LAST) begin
                                run_high <= '0;
                                if (trim_code != 5'd31) begin
                                    trim_code <= trim_code + 5'd1;
                                    holdoff   <= HOLDOFF;
                                end
                            end else if (vctrl_low && run_low == RUN_LAST) begin
                                run_low <= '0;
                                if (trim_code != 5'd0) begin
                                    trim_code <= trim_code - 5'd1;
                                    holdoff   <= HOLDOFF;
                                end
                            end
                        end
                    end

                    // watchdog alarm over: resume at the hold release if calibrated
                    PAUSE: begin
                        if (cal_done) begin
                            state   <= RELEASE;
                            resumed <= 1'b1;
                        end else begin
                            state <= IDLE;
                        end
                    end

                    // lost lock without relock_en, or calibration failed: wait for enable
                    LOST, FAIL: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // spread permission, from a flop because it crosses into ck_div
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            spread_allowed <= 1'b0;
        else
            spread_allowed <= state == LOCKED;
    end

endmodule
