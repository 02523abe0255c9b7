`timescale 1ns / 1ps

// Unknown outputs of sscg_logic after an asynchronous reset, with ck_div running and stopped
module sscg_logic_reset_tb;

    localparam int OUTPUT_BITS = 16 + 1 + 1 + 1 + 1 + 1 + 4 + 5 + 4 + 1;

    logic        ref_clk = 1'b0;
    logic        ck_div = 1'b0;
    logic        rst_n;
    logic [2:0]  reg_addr = 3'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;
    logic        phase_err = 1'b0;
    logic        vctrl_high = 1'b0;
    logic        vctrl_low = 1'b0;
    logic        div_running = 1'b0;

    logic [15:0] reg_rdata;
    logic        bias_en, fast, hold, cp_en, pfd_clear, locked;
    logic [3:0]  band, p;
    logic [4:0]  trim;

    logic [OUTPUT_BITS-1:0] outputs, unknown;
    integer total = 0;

    sscg_logic dut (.*);

    assign outputs = {reg_rdata, bias_en, fast, hold, cp_en, pfd_clear, band, trim, p, locked};

    // 50 MHz reference; ck_div near 52 MHz so that its edges walk across the reference's
    always #10 ref_clk = ~ref_clk;
    always #9.6 if (div_running) ck_div = ~ck_div;

    // the read port walks over every address
    always @(posedge ref_clk) reg_addr <= reg_addr + 3'd1;

    task automatic check(input string name, input int steps);
        unknown = '0;
        repeat (steps) begin
            #0.5;
            for (int i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;
        end
        $display("%s: unknown output bits %0d of %0d (mask %b)", name, $countones(unknown), OUTPUT_BITS, unknown);
        total += $countones(unknown);
    endtask

    task automatic reset_pulse();
        #37.3 rst_n = 1'b0;
        check("in reset", 100);
        rst_n = 1'b1;
    endtask

    initial begin
        // ck_div running, reset from the first instant so nothing settles beforehand
        div_running = 1'b1;
        rst_n = 1'b0;
        #3.1;
        check("in reset", 100);
        rst_n = 1'b1;
        check("after release, ck_div running", 40000);

        // ck_div stopped through and after reset
        div_running = 1'b0;
        ck_div = 1'b0;
        #100;
        reset_pulse();
        check("after release, ck_div stopped", 20000);

        // ck_div started again without a new reset
        div_running = 1'b1;
        check("ck_div restarted", 20000);

        $display("reset_unknowns = %0d", total);
        $finish;
    end

endmodule
