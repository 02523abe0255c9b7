`timescale 1ns / 1ps

// MASH 1-1-1 delta-sigma modulator for the fractional part of the divider ratio.
// Three first-order accumulators are cascaded, each one adding the residue left in
// the stage before it, and the carries are recombined through (1 - z^-1) and
// (1 - z^-1)^2 so that the output averages to frac / 2^WIDTH in the range -3 to +4.
// The output is registered. While enable is low the accumulators and the output are
// cleared, so every start of the modulator begins from zero phase error.

module mash111 #(
    parameter int WIDTH = 24
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                enable,
    input  logic [WIDTH-1:0]    frac,
    output logic signed [3:0]   out
);

    logic [WIDTH-1:0]  acc1, acc2, acc3;
    logic [WIDTH-1:0]  residue1, residue2, residue3;
    logic              carry1, carry2, carry3;
    logic              carry2_d, carry3_d, carry3_dd;
    logic signed [3:0] next_out;

    // accumulator cascade
    assign {carry1, residue1} = {1'b0, acc1} + {1'b0, frac};
    assign {carry2, residue2} = {1'b0, acc2} + {1'b0, residue1};
    assign {carry3, residue3} = {1'b0, acc3} + {1'b0, residue2};

    // error cancellation, in 4-bit two's complement
    assign next_out = 4'(carry1)
                    + 4'(carry2) - 4'(carry2_d)
                    + 4'(carry3) - 4'({carry3_d, 1'b0}) + 4'(carry3_dd);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1      <= '0;
            acc2      <= '0;
            acc3      <= '0;
            carry2_d  <= 1'b0;
            carry3_d  <= 1'b0;
            carry3_dd <= 1'b0;
            out       <= '0;
        end else if (!enable) begin
            acc1      <= '0;
            acc2      <= '0;
            acc3      <= '0;
            carry2_d  <= 1'b0;
            carry3_d  <= 1'b0;
            carry3_dd <= 1'b0;
            out       <= '0;
        end else begin
            acc1      <= residue1;
            acc2      <= residue2;
            acc3      <= residue3;
            carry2_d  <= carry2;
            carry3_d  <= carry3;
            carry3_dd <= carry3_d;
            out       <= next_out;
        end
    end

endmodule
