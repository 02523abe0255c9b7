# the same check listed twice
[[miss]]
case = "dr9_reference_stop"
check = "vctrl_held_after_drop"
reason = "first"

[[miss]]
case = "dr9_reference_stop"
check = "vctrl_held_after_drop"
reason = "second"
