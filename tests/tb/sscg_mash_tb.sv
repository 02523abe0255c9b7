`timescale 1ns / 1ps

// Dumps the MASH output, its phase error and the divider code p after every clock edge.
// From +switch_at to +switch_back the ratio and fraction are +ratio2 and +frac2.
module sscg_mash_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        enable = 1'b0;
    logic [23:0] frac;
    logic [4:0]  ratio;
    logic [3:0]  p;
    logic signed [26:0] phase;

    integer frac_code, ratio_code, step, cycles, hold_from, hold_cycles, cycle, dump;
    integer frac2_code, ratio2_code, switch_at, switch_back;
    string  dump_name;

    sscg_divider dut (
        .ck_div      (clk),
        .rst_n       (rst_n),
        .ratio       (ratio),
        .fraction    (frac),
        .mash_enable (enable),
        .p           (p),
        .phase       (phase)
    );

    always #10 clk = ~clk;

    initial begin
        if (!$value$plusargs("frac=%d", frac_code) || !$value$plusargs("cycles=%d", cycles)
            || !$value$plusargs("dump=%s", dump_name))
            $fatal(1, "needs +frac=N +cycles=N +dump=FILE");
        if (!$value$plusargs("ratio=%d", ratio_code))
            ratio_code = 20;
        if (!$value$plusargs("step=%d", step))
            step = 0;
        if (!$value$plusargs("hold_from=%d", hold_from))
            hold_from = -1;
        if (!$value$plusargs("hold_cycles=%d", hold_cycles))
            hold_cycles = 0;
        if (!$value$plusargs("switch_at=%d", switch_at))
            switch_at = cycles;
        if (!$value$plusargs("switch_back=%d", switch_back))
            switch_back = cycles;
        if (!$value$plusargs("ratio2=%d", ratio2_code))
            ratio2_code = ratio_code;
        if (!$value$plusargs("frac2=%d", frac2_code))
            frac2_code = frac_code;
        rst_n = 1'b0;
        frac = frac_code[23:0];
        ratio = ratio_code[4:0];

        dump = $fopen(dump_name, "w");
        if (dump == 0)
            $fatal(1, "cannot write %s", dump_name);
        $fdisplay(dump, "# frac %0d step %0d ratio %0d cycles %0d", frac_code, step, ratio_code, cycles);

        // reset values
        #1;
        if (dut.mash.out !== 4'sd0 || phase !== 27'sd0 || p !== 4'd4)
            $fatal(1, "reset values wrong: mash %0d phase %0d p %0d", dut.mash.out, phase, p);

        @(negedge clk);
        rst_n = 1'b1;
        for (cycle = 0; cycle < cycles; cycle = cycle + 1) begin
            enable = !(cycle >= hold_from && cycle < hold_from + hold_cycles);
            frac = 24'(frac_code + cycle * step);
            ratio = ratio_code[4:0];
            if (cycle >= switch_at && cycle < switch_back) begin
                frac = frac2_code[23:0];
                ratio = ratio2_code[4:0];
            end
            @(posedge clk);
            #1;
            $fdisplay(dump, "%0d %0d %0d", dut.mash.out, phase, p);
        end
        $fclose(dump);
        $finish;
    end

endmodule
