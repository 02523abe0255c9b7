# Leaf pins PIN of the flops named after the registers that match PATTERN. The flow's
# synthesis names most flops after their register and numbers the rest, whose output nets
# keep the register's name, so both are searched.
proc flop_pins {pattern pin} {
    set flops {}
    foreach cell [get_cells -quiet $pattern] {
        lappend flops [get_full_name $cell]
    }
    foreach net [get_nets -quiet $pattern] {
        foreach driver [get_pins -quiet -of_objects $net -filter "direction == output"] {
            lappend flops [get_full_name [get_cells -of_objects $driver]]
        }
    }
    set found {}
    foreach flop [lsort -unique $flops] {
        lappend found [get_pins $flop/$pin]
    }
    if {$found eq {}} {
        error "no flop matches $pattern"
    }
    return $found
}
