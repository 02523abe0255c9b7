`timescale 1ns / 1ps

// Triangle profile of the down-spread on ck_div. While run is set, the ratio code walks
// from RATIO x 2^24 down by step for half cycles and back up, starting at the top, and each
// triangle takes its settings at its top. A cleared run takes effect at the next top. We
// then feed the MASH 2^-10 below the ratio and stop it on the first edge whose running
// phase error is within 1/32 of a VCO period, so that stopping it makes no phase step.

module sscg_spread_profile (
    input  logic               ck_div,
    input  logic               rst_n,
    input  logic               run,
    input  logic [4:0]         ratio,
    input  logic [15:0]        step,
    input  logic [15:0]        half,
    input  logic signed [26:0] phase,
    output logic [28:0]        ratio_code,     // ratio x 2^24
    output logic               mash_enable,
    output logic               spreading
);

    localparam logic [28:0]        FEED   = 29'd1 << 14;
    localparam logic signed [26:0] WINDOW = 27'sd1 <<< 19;

    typedef enum logic [1:0] {OFF, RUN, WAIT} mode_t;

    // Sum and carry of the low half by a Kogge-Stone carry tree. A rippled 29-bit sum
    // behind the mode logic took 11.3 ns at the slow corner against the 8.4 ns of ck_div.
    function automatic logic [16:0] low_sum(input logic [15:0] a, input logic [15:0] b);
        logic [15:0] generate_, propagate;
        generate_ = a & b;
        propagate = a ^ b;
        for (int span = 1; span < 16; span = span * 2) begin
            // from the top down, so that bit i - span still holds the last level
            for (int i = 15; i >= span; i--) begin
                generate_[i] = generate_[i] | (propagate[i] & generate_[i - span]);
                propagate[i] = propagate[i] & propagate[i - span];
            end
        end
        return {generate_[15], a ^ b ^ {generate_[14:0], 1'b0}};
    endfunction

    mode_t       mode;
    logic [4:0]  ratio_top;
    logic [15:0] step_top, half_top, left;
    logic [16:0] delta, low;
    logic [12:0] high, high_up, high_down, high_next;
    logic        rising, turn, at_top, take, settled;

    // left counts the cycles to the next turn of the triangle, and delta holds the signed
    // step of the current slope, so that no add or compare lies in front of the sum.
    assign turn   = left == 16'd0;
    assign at_top = mode == RUN && rising && turn;
    assign take   = run && (mode == OFF || at_top);

    // next code on a slope: the low half by the carry tree, and the high half chosen by
    // the low carry and the sign of delta (all ones above bit 16 while falling)
    assign low       = low_sum(ratio_code[15:0], delta[15:0]);
    assign high      = ratio_code[28:16];
    assign high_up   = high + 13'd1;
    assign high_down = high - 13'd1;

    always_comb begin
        case ({delta[16], low[16]})
            2'b01:   high_next = high_up;
            2'b10:   high_next = high_down;
            default: high_next = high;
        endcase
    end

    // stop rule, on the MASH's registered phase
    assign settled     = phase >= -WINDOW && phase <= WINDOW;
    assign mash_enable = mode == RUN || (mode == WAIT && !settled);

    always_ff @(posedge ck_div or negedge rst_n) begin
        if (!rst_n) begin
            mode       <= OFF;
            spreading  <= 1'b0;
            ratio_code <= {5'd20, 24'd0};
            ratio_top  <= 5'd20;
            step_top   <= 16'd2097;
            half_top   <= 16'd800;
            left       <= 16'd799;
            delta      <= -17'd2097;
            rising     <= 1'b0;
        end else if (take) begin
            // top of a triangle
            mode       <= RUN;
            spreading  <= 1'b1;
            ratio_code <= {ratio, 24'd0};
            ratio_top  <= ratio;
            step_top   <= step;
            half_top   <= half;
            left       <= half - 16'd1;
            delta      <= -17'(step);
            rising     <= 1'b0;
        end else begin
            case (mode)
                OFF: ratio_code <= {ratio, 24'd0};

                RUN: begin
                    left <= left - 16'd1;
                    if (at_top) begin
                        mode       <= WAIT;
                        ratio_code <= {ratio_top, 24'd0} - FEED;
                    end else begin
                        ratio_code <= {high_next, low[15:0]};
                        if (!rising && turn) begin
                            // bottom of the triangle
                            rising <= 1'b1;
                            left   <= half_top - 16'd1;
                            delta  <= 17'(step_top);
                        end
                    end
                end

                WAIT: begin
                    if (settled) begin
                        mode       <= OFF;
                        spreading  <= 1'b0;
                        ratio_code <= {ratio, 24'd0};
                    end
                end

                default: mode <= OFF;
            endcase
        end
    end

endmodule
