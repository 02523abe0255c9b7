`timescale 1ns / 1ps

// Pipelined MASH 1-1-1 for the fractional part of the divider ratio. Each accumulator
// adds the registered residue of the stage before it, so no path holds more than one
// WIDTH-bit adder, and the carries are delayed to line up again before the (1 - z^-1)
// and (1 - z^-1)^2 recombination. The output is the unpipelined modulator delayed by
// three cycles. phase is the running sum of out less the running sum of the fraction,
// in units of 2^-WIDTH divider steps, with the same latency as out, for the spread's stop
// rule (within 1/32 of a VCO period). While enable is low every register is cleared.

module sscg_mash #(
    parameter int WIDTH = 24
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   enable,
    input  logic [WIDTH-1:0]       frac,
    output logic signed [3:0]      out,
    output logic signed [WIDTH+2:0] phase
);

    typedef struct packed {
        logic [WIDTH-1:0]        acc1, acc2, acc3, acc2_d;
        logic [2:0]              carry1, carry2, carry3;   // newest in bit 0
        logic signed [WIDTH:0]   step;
        logic signed [3:0]       out;
        logic signed [WIDTH+2:0] phase;
    } pipeline_t;

    pipeline_t               now, next;
    logic signed [3:0]       next_out;
    logic signed [WIDTH+2:0] next_phase;
    logic [WIDTH-1:0] sum1, sum2, sum3;
    logic             wrap1, wrap2, wrap3;

    // one adder a stage
    assign {wrap1, sum1} = {1'b0, now.acc1} + {1'b0, frac};
    assign {wrap2, sum2} = {1'b0, now.acc2} + {1'b0, now.acc1};
    assign {wrap3, sum3} = {1'b0, now.acc3} + {1'b0, now.acc2};

    // carries lined up two cycles behind stage 1
    assign next_out = 4'(now.carry1[2])
                    + 4'(now.carry2[1]) - 4'(now.carry2[2])
                    + 4'(now.carry3[0]) - 4'({now.carry3[1], 1'b0}) + 4'(now.carry3[2]);

    // running phase error: the fall of stage 2 plus the first difference of stage 3
    assign next_phase = (WIDTH+3)'(now.step)
                      + (WIDTH+3)'($signed({2'b00, now.carry3[0], {WIDTH{1'b0}}}))
                      - (WIDTH+3)'($signed({2'b00, now.carry3[1], {WIDTH{1'b0}}}));

    // fields in the order of pipeline_t
    assign next = {sum1, sum2, sum3, now.acc2,
                   now.carry1[1:0], wrap1, now.carry2[1:0], wrap2, now.carry3[1:0], wrap3,
                   $signed({1'b0, now.acc2_d}) - $signed({1'b0, now.acc2}),
                   next_out, next_phase};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            now <= '0;
        else if (!enable)
            now <= '0;
        else
            now <= next;
    end

    assign out   = now.out;
    assign phase = now.phase;

endmodule
