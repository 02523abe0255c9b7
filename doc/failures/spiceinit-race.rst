Parallel ngspice runs lost their settings
=========================================

What failed
-----------

In a clean-clone run, the ``tuning`` bench printed a least band overlap of
6.27% at typical, against 7.39% in the run before, with no change to the
circuits. Rerun alone, the same deck gave frequencies 3 to 4% lower than in the
CI run. For example, band 2 at trim 8 and vctrl 0.45 V gave 967.6 MHz instead
of 1005.3 MHz. In the CI run, that point had put trim 9 below trim 8.

Cause
-----

The logs of two of the bench's runs, one at typical and one at fast, said
``No compatibility mode selected``: ngspice had run without ``set
ngbehavior=hsa``, which the kit's cells need. The runner rewrote
``.spiceinit`` in place before every run. The bench starts its long lists as
several runs side by side in one folder, so an ngspice starting at the moment
of a rewrite read an empty file. The figures of such a run are those of another
simulator set-up, and they changed from one run to the next. With two runs side
by side this happened seldom; with four, in two runs out of about 40.

Fix
---

The runner writes ``.spiceinit`` only when it differs, and then through a
spare file and an atomic rename, so a reader sees the old or the new file,
never a part of one. Every run now also fails unless ngspice says that it
selected the ``hs a`` modes. ``tests/test_spice.py`` starts sixteen runs,
eight at a time, in one folder with a stale ``.spiceinit``. With the old runner
that test failed in two of three tries; with the fix it passes. Only the
``tuning`` bench runs ngspice side by side, so its figures in reports before
the fix may hold points simulated without the modes. The README's figures come
from a clean-clone run made after the fix.
