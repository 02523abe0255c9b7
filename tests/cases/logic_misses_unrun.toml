# a listed miss whose case is not in the results
[[miss]]
case = "dr2_spread_held"
check = "spread_active"
reason = "not run in the results it is judged against"
