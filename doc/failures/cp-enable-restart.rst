Pump restart after en
=====================

What failed
-----------

In the first settling run at typical, the loop ran the wrong way for ten
reference cycles after the pump was enabled. The phase error grew from
-1.2 ns to -5.9 ns and vctrl rose by 0.2 V before the loop turned round.

Cause
-----

The pump was stopped by pulling its pfet mirror gate (i_cp) to vdd and its
nfet mirror gate to vss. On enable, only the bias's 10 uA was there to bring
the 3.5 pF of mirror gates back, which took about 300 ns. In that time the
up source node sat at vdd and the dummy follower ran into its rail, and each
up pulse dumped that charge onto vctrl.

Fix
---

The mirrors now run all the time. Stopping the pump gates the four switch
drives with run (en and not hold), so both currents go into the dummy
branch. Each drive is one NAND or NOR gate, so the output switches still
turn on before their dummies turn off.

The gates moved the static phase offset (``pump``, typical) from -40 ps to -72 ps.
Narrowing the pfets of the NOR that drives the dn output switch to 0.5 um
brought it to -33 ps at typical and slow and -46 ps at fast; widening them to
4 um made it -107 ps.
