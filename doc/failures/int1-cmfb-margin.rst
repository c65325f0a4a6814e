int1, int2: common-mode loops without a valid phase margin
==========================================================

Seen
----

The cmfb bench at typ, slow and fast (schematic) gives common-mode loop gains
whose phase rises from 0 to about 205 degrees (ota1) and 175 degrees (ota2)
while the magnitude falls, with crossovers at 38 to 44 MHz. A phase margin read
from such a curve means nothing, so the bench withholds pm1_deg and pm2_deg and
both rows fail. This is open.

Cause
-----

A rising phase with a falling magnitude marks a right-half-plane pole in the
circuit that is left when the common-mode loop is broken. The integrating
capacitor feeds the output common mode back to the summing nodes above a few
megahertz, and the finite output resistance of the NMOS tail turns the input
common mode into first-stage current. Together they form a positive
common-mode loop. With an ideal tail current in place of the NMOS tail (a
local run of the same deck, typ) the phase behaves normally, but the margins
are then only 35 degrees (ota1) and 8 degrees (ota2). The CMFB diode drives the
large first-stage load gates with 20 uA (ota1) and 5 uA (ota2), and that pole
sits near 50 MHz. A longer tail (4 um in ota1, 6 um in ota2) together with a
weaker CMFB pair (2 um long) did not remove the rising phase (cmfb, typ, slow
and fast), and both changes were taken back.

Fix
---

Not fixed yet. The candidates are a common-mode loop with far less gain at the
first-stage loads (cross-coupled Miller capacitors that leave the differential
compensation unchanged, or a split load with only part of it on cmg), a
stronger CMFB diode, and a higher tail output resistance.
