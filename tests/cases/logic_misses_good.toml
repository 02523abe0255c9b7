# listed misses for the bench's unit tests
[[miss]]
case = "dr9_reference_stop"
check = "vctrl_held_after_drop"
reason = "a failing check, listed"

[[miss]]
case = "cold_start_typical"
check = "locks_within_20us"
reason = "a passing check, listed"
