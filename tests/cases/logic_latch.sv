// A latch under the logic's top name, which the synthesis check must refuse
module sscg_logic (
    input  logic enable,
    input  logic d,
    output logic q
);
    always_latch
        if (enable)
            q = d;
endmodule
