`timescale 1ns / 1ps

// Dumps the MASH output and the loop top's p code after every clock edge
module mash111_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        enable = 1'b0;
    logic [23:0] frac;
    logic [4:0]  ratio;
    logic signed [3:0] mash_out;
    logic [3:0]  band;
    logic [4:0]  trim;
    logic [3:0]  p;

    integer frac_code, ratio_code, cycles, hold_from, hold_cycles, cycle, dump;
    string  dump_name;

    mash111 #(.WIDTH(24)) dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .enable (enable),
        .frac   (frac),
        .out    (mash_out)
    );

    sscg_loop_top top (
        .ck_div      (clk),
        .rst_n       (rst_n),
        .band_preset (4'd5),
        .trim_preset (5'd16),
        .ratio       (ratio),
        .frac        (frac),
        .band        (band),
        .trim        (trim),
        .p           (p)
    );

    always #10 clk = ~clk;

    initial begin
        if (!$value$plusargs("frac=%d", frac_code) || !$value$plusargs("cycles=%d", cycles)
            || !$value$plusargs("dump=%s", dump_name))
            $fatal(1, "needs +frac=N +cycles=N +dump=FILE");
        if (!$value$plusargs("ratio=%d", ratio_code))
            ratio_code = 20;
        if (!$value$plusargs("hold_from=%d", hold_from))
            hold_from = -1;
        if (!$value$plusargs("hold_cycles=%d", hold_cycles))
            hold_cycles = 0;
        rst_n = 1'b0;
        frac = frac_code[23:0];
        ratio = ratio_code[4:0];

        dump = $fopen(dump_name, "w");
        if (dump == 0)
            $fatal(1, "cannot write %s", dump_name);
        $fdisplay(dump, "# frac %0d ratio %0d cycles %0d", frac_code, ratio_code, cycles);

        // reset values
        #1;
        if (mash_out !== 4'sd0 || p !== 4'd4 || band !== 4'd5 || trim !== 5'd16)
            $fatal(1, "reset values wrong: mash %0d p %0d", mash_out, p);

        @(negedge clk);
        rst_n = 1'b1;
        for (cycle = 0; cycle < cycles; cycle = cycle + 1) begin
            enable = !(cycle >= hold_from && cycle < hold_from + hold_cycles);
            @(posedge clk);
            #1;
            $fdisplay(dump, "%0d %0d", mash_out, p);
        end
        $fclose(dump);
        $finish;
    end

endmodule
