`timescale 1ns / 1ps

// The ck_div side of the spread: profile, MASH and divider wired as in sscg_logic. run is
// set from +on_at to +off_at, the step and half change to +step2 and +half2 at +change_at,
// and every edge dumps p, the MASH phase, the ratio code and spreading.
module sscg_spread_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        run = 1'b0;
    logic [4:0]  ratio;
    logic [15:0] step, half;
    logic [28:0] ratio_code;
    logic        mash_enable, spreading;
    logic [3:0]  p;
    logic signed [26:0] phase;

    integer cycles, ratio_value, step_value, half_value, on_at, off_at;
    integer change_at, step2, half2, cycle, dump;
    string  dump_name;

    sscg_spread_profile profile (
        .ck_div      (clk),
        .rst_n       (rst_n),
        .run         (run),
        .ratio       (ratio),
        .step        (step),
        .half        (half),
        .phase       (phase),
        .ratio_code  (ratio_code),
        .mash_enable (mash_enable),
        .spreading   (spreading)
    );

    sscg_divider divider (
        .ck_div      (clk),
        .rst_n       (rst_n),
        .ratio       (ratio_code[28:24]),
        .fraction    (ratio_code[23:0]),
        .mash_enable (mash_enable),
        .p           (p),
        .phase       (phase)
    );

    always #8 clk = ~clk;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("dump=%s", dump_name)
            || !$value$plusargs("on_at=%d", on_at))
            $fatal(1, "needs +cycles=N +on_at=N +dump=FILE");
        if (!$value$plusargs("off_at=%d", off_at))
            off_at = cycles;
        if (!$value$plusargs("ratio=%d", ratio_value))
            ratio_value = 20;
        if (!$value$plusargs("step=%d", step_value))
            step_value = 2097;
        if (!$value$plusargs("half=%d", half_value))
            half_value = 800;
        if (!$value$plusargs("change_at=%d", change_at))
            change_at = cycles;
        if (!$value$plusargs("step2=%d", step2))
            step2 = step_value;
        if (!$value$plusargs("half2=%d", half2))
            half2 = half_value;
        rst_n = 1'b0;
        ratio = ratio_value[4:0];

        dump = $fopen(dump_name, "w");
        if (dump == 0)
            $fatal(1, "cannot write %s", dump_name);
        $fdisplay(dump, "# p phase ratio_code spreading");

        #1;
        if (p !== 4'd4 || spreading !== 1'b0 || ratio_code !== {5'd20, 24'd0})
            $fatal(1, "reset values wrong: p %0d spreading %b code %0d", p, spreading, ratio_code);

        @(negedge clk);
        rst_n = 1'b1;
        for (cycle = 0; cycle < cycles; cycle = cycle + 1) begin
            run = cycle >= on_at && cycle < off_at;
            step = cycle < change_at ? step_value[15:0] : step2[15:0];
            half = cycle < change_at ? half_value[15:0] : half2[15:0];
            @(posedge clk);
            #1;
            $fdisplay(dump, "%0d %0d %0d %0d", p, phase, ratio_code, spreading);
        end
        $fclose(dump);
        $finish;
    end

endmodule
