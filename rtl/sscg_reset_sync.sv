`timescale 1ns / 1ps

// Reset for one clock domain: asserted at once, released on the second edge of clk
module sscg_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic released;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            released   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            released   <= 1'b1;
            rst_sync_n <= released;
        end
    end

endmodule
