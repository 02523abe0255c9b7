Loop model drove vctrl past the pump's compliance
=================================================

What failed
-----------

The first loop model took the pump's up and dn currents at 0.85 V and held them whatever
vctrl did. From reset at the slow fit, the slowest of its four starting phases drove vctrl
to 1.51 V after the hold was released (``model`` bench's fits, sequencer run offline on the
committed table), while the pump bench measures the pump at 0.35 to 1.35 V only. The lock
time it gave there was therefore a figure of a pump that the circuit does not have.

Cause
-----

At the release the divider's phase against the reference is whatever the search left it,
up to half a period. The tri-state PFD then pumps up or down for most of a cycle, several
cycles running, and with the residual of the trim search still to pull in, vctrl overshoots
well above its locked value for about a microsecond. An ideal pump keeps its full current
there.

Fix
---

The ``model`` bench now measures the pump's up and dn currents over vctrl from 0.05 to
1.75 V, the fit carries the two curves, and the model takes the current again every 0.5 ns
at the vctrl reached. The bench prints the highest vctrl after the release
(``vctrl_peak_v``). With the curves, the slow corner gave a peak of 1.47 V and lock_us
13.96 (it had been 13.94 with the ideal pump), because at 1.71 V the up current holds up to
about 1.5 V.
