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

    mode_t       mode;
    logic [4:0]  ratio_top;
    logic [15:0] step_top, half_top, count, count_next;
    logic        rising, at_top, take, settled;

    assign count_next = count + 16'd1;
    assign at_top     = mode == RUN && rising && count_next == half_top;
    assign take       = run && (mode == OFF || at_top);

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
            count      <= '0;
            rising     <= 1'b0;
        end else if (take) begin
            // top of a triangle
            mode       <= RUN;
            spreading  <= 1'b1;
            ratio_code <= {ratio, 24'd0};
            ratio_top  <= ratio;
            step_top   <= step;
            half_top   <= half;
            count      <= '0;
            rising     <= 1'b0;
        end else begin
            case (mode)
                OFF: ratio_code <= {ratio, 24'd0};

                RUN: begin
                    count <= count_next;
                    if (at_top) begin
                        mode       <= WAIT;
                        ratio_code <= {ratio_top, 24'd0} - FEED;
                    end else if (rising) begin
                        ratio_code <= ratio_code + 29'(step_top);
                    end else begin
                        ratio_code <= ratio_code - 29'(step_top);
                        if (count_next == half_top) begin
                            rising <= 1'b1;
                            count  <= '0;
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
