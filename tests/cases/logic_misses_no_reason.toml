# an entry without its reason
[[miss]]
case = "dr9_reference_stop"
check = "vctrl_held_after_drop"
