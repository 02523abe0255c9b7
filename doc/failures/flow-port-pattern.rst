Divider output delay caught the PFD ports
=========================================

What failed
-----------

The first timing of the synthesised logic against ``flow/sscg_logic.sdc`` reported
pfd_clear as an output port clocked by ck_div, with -3.70 ns of slack against a required
time of 257.6 ns. phase_err had an input delay on ck_div as well.

Cause
-----

The output delays of the divider code were set on ``[get_ports p*]``. The pattern matches
every port whose name starts with p, so pfd_clear and phase_err took ck_div's output delay
too. The path from clear_en on ref_clk to pfd_clear was then a crossing into ck_div, and the
timer took the closest pair of edges of a 20 ns and an 8.4 ns clock.

Fix
---

The divider code is named as ``[get_ports {p[*]}]``. pfd_clear and phase_err have only their
own constraints now, both on ref_clk.
