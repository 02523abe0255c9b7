Oscillator layout: bp shorted to the switched capacitors' bottom plates
=======================================================================

What failed
-----------

The band capacitor block first failed LVS as a cell of its own. Five MIMs were found against
nine, and bp and bn each held two nfet drains and a bleed resistor end.

Cause
-----

Each MIM brings its bottom plate up to a met4 strip along its right side. The met4 strap that
joins the top plates of neighbouring capacitors crossed the outer capacitor's strip, so it
shorted bp (or bn) to that capacitor's bottom plate and switch.

Fix
---

The outer capacitor of each pair is drawn mirrored, with its strip on the outer side, so no
strap crosses a strip. The tank straps over the varactors leave their plates upward for the
same reason. The block and the core pass LVS.
