int1, int2: common-mode loops without a valid phase margin
==========================================================

Seen
----

The cmfb bench at typ, slow and fast (schematic) gave common-mode loop gains
whose phase rose from 0 to about 205 degrees (ota1) and 175 degrees (ota2)
while the magnitude fell, with crossovers at 38 to 44 MHz. A phase margin read
from such a curve means nothing, so the bench withheld pm1_deg and pm2_deg and
both rows failed.

Cause
-----

The loop opened at cmo/cmg holds a right-half-plane pole. The integrating
capacitor returns the output common mode to the OTA gates above a few
megahertz, and the NMOS tail turns the gate common mode into first-stage
current. The tail sits only 0.1 V above its saturation voltage, where its
output conductance is about 100 uS (ota1) and 60 uS (ota2) and hardly falls
with a longer channel. With the first-stage loads driven from cmg alone, that
current is integrated on Cc, so the loop through C1 and the tail has a gain of
about gds_tail C1 R / (2 Cc). From the operating point this is estimated at
1.3 for ota1 (R = R_in || R_dac1) and near 4 for ota2. A second problem was the CMFB diode, which drove the whole
first-stage load and put a pole near 35 MHz into the common-mode loop. A
longer tail (4 um in ota1, 6 um in ota2) with a weaker CMFB pair (2 um long)
did not remove the rising phase (cmfb, typ, slow and fast).

Fix
---

In int1 the first-stage loads (80u/1u) take their gates from the common mode
of x1p and x1n through two 80 k rppd resistors, bypassed by 0.5 pF, so the
first stage holds its own common mode at 1/gm of the loads and the tail
current no longer reaches the output through Cc. The CMFB drives only a 12u
trim device on each x1 node (30 uA of the 100 uA load current), and the pair
outputs are swapped to keep the loop negative. The slow diode pole is gone
because cmo now sees small gates. The transistor count goes from 17 to 19.

The results below were taken with the schematic of int1 and the unchanged int2.

==========  ==========  =========  =========
Figure      typ         slow       fast
==========  ==========  =========  =========
pm1_deg     73.5        74.7       72.8
ugf1_mhz    20.2        18.6       19.4
ota1 gain   60.1 dB     59.1 dB    59.8 dB
ota1 UGF    207 MHz     221 MHz    173 MHz
ota1 PM     68.3        70.4       65.6
noise       32.9 uV     31.8 uV    37.8 uV
==========  ==========  =========  =========

The int1 supply power is 0.90 mW at typ. The Miller capacitor and the
nulling resistor are unchanged, and the loads and their bypass capacitors on
x1 cost about 50 MHz of UGF and 9 degrees of margin against the earlier
sizing. The halved Miller capacitor fault was not rerun.

The same change in int2 (48u/1u loads, 0.3 pF bypass, 8u trim) was tried in a
local run of the cmfb deck at typ and did not help. The rising phase stayed
(226 degrees at 31 MHz) and the ota2 margin fell to 59 degrees. The local loop
gain scales with gm5/gm3 times the output impedance against 1/R, and with R =
R2 || R_dac2 = 27.5 k and only 0.45 pF of Cc it stays near 2 in ota2 by the
same estimate. int2 was later mended by a different change, which its own
note describes.