int1 layout: contacts at the gate bars and the guard rings
==========================================================

1 Seen
------

The first DRC run of the drawn int1 (signoff run signoff/int1.toml --only
drc, KLayout deck) failed Cnt.g, Cnt.d and M1.d at the single-finger
switches xrin and xrip, and Cnt.c, Cnt.g2, Cnt.h, M1.c and M1.c1 at the ends
of the guard-ring sides.

2 Cause
-------

The poly bar that joins the gates above a MOS spanned the gates alone. For
one 0.13 um finger it was narrower than a contact, so the contact stood out
of the poly and its Metal1 fell under the minimum area. The ring contacts
were stepped from the start of each side by a count that let the last one
run 0.01 um past the Activ and Metal1 band.

3 Fix
-----

The gate bar is at least 0.5 um wide, centred on the gates, and its
contacts keep 0.07 um from its ends. The ring contacts are counted so that
the first and the last keep 0.23 um from the ends of their side.

4 Results
---------

The contact rules were clean in the next run (commit 6686f13).
