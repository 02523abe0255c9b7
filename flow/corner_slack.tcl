# Worst slack of every check at each corner, on the routed and extracted design, and the
# slack of the spread's stop rule, which must be timed on ck_div
source $::env(SSCG_FLOW_DIR)/flop_pins.tcl

proc worst_path {corner side args} {
    set path [lindex [find_timing_paths -scenes $corner -path_delay $side -group_path_count 1 \
                          -sort_by_slack {*}$args] 0]
    if {$path eq ""} {
        error "no $side path at the $corner corner $args"
    }
    return $path
}

# from the MASH's phase register through the window compare to the ratio's delay line,
# which a stopped MASH clears
set phase [flop_pins {divider.mash.phase*} CLK]
set line [flop_pins {divider.ratio_line*} D]

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        puts $report [format "%s %s %.4f" $corner $check [get_property [worst_path $corner $side] slack]]
    }
    set stop [worst_path $corner max -from $phase -to $line]
    foreach end {startpoint_clock endpoint_clock} {
        if {[get_name [get_property $stop $end]] ne "ck_div"} {
            error "the stop rule is not timed on ck_div at the $corner corner"
        }
    }
    puts $report [format "%s stop %.4f" $corner [get_property $stop slack]]
}
close $report
