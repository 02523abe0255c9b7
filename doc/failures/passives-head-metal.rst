Poly resistor heads left off met1
=================================

What failed
-----------

The first drawn res_high_po_0p35 (l=20) did not match its single-device schematic in LVS.
Magic found 5 nets against 3, with each resistor end on a net of its own and the labelled
met1 pins on nothing.

Cause
-----

The head drawing placed the licon slots, li1 and mcon, and returned the met1 rectangle as
the pin, but never drew that met1. The pin labels therefore sat on empty metal.

Fix
---

Each terminal head now draws its met1 over the mcon rows. Every single-device and group test
cell has passed both DRC decks and LVS since, and tests/test_passives.py checks that each pin
is on met1 and inside the cell.
