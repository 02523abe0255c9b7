# garbled on purpose: an unclosed string
[[miss]]
case = "dr9_reference_stop
check = 3
