`timescale 1ns / 1ps

// ck_div edge count for the frequency windows, sent to ck_ref as a registered Gray code
module sscg_edge_counter (
    input  logic       ck_div,
    input  logic       rst_n,
    output logic [7:0] gray
);

    logic [7:0] count, next;

    assign next = count + 8'd1;

    always_ff @(posedge ck_div or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= next ^ (next >> 1);
        end
    end

endmodule
