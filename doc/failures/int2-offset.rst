int2: ota2 input offset above 0.5 mV
====================================

1 Seen
------

ota2's offset enters the compensation charge after a repeat (design review
DR25), and the budget in Meitrak architecture, Section 6.5, needs
sigma(V_os) of 0.5 mV or less. The ota2 deck now prints vos_mv, the voltage
between the summing nodes at the operating point that its servos set. Ten
mismatch samples of the ota2 deck at typ (schematic, commit 531b556, which
holds the int2 of commit 3eed2bf) gave 1.41 mV with the input pair at
32u/0.5u and the loads at 35u/0.5u.

2 Cause
-------

The kit gives every instance its own draw of delvto and factuo, scaled by
1/sqrt(W L), and of the drawn length and width, which do not scale with area.
The one-sigma values are 3.9 mV um (NMOS) and 2.2 mV um (PMOS) for delvto,
0.5 % um and 0.33 % um for factuo, and 2 nm for the length. The length term
acts as a current error of dL/L on every device, so it is referred to the
input through Id/gm1 and does not fall with area.

The estimate below sums both devices of each pair, with gm and Id from the
operating point at typ (schematic).

==========================  ===============  =================
Contribution (mV, sigma)    commit 3eed2bf   commit 1c787e9
==========================  ===============  =================
input pair, delvto          1.379            0.345
input pair, length          0.333            0.114
input pair, factuo          0.104            0.018
loads xm3, delvto           0.427            0.143
loads xm3, length           0.267            0.087
trim xm4, delvto            0.216            0.081
trim xm4, length            0.066            0.027
total                       1.53             0.41
==========================  ===============  =================

The estimate at commit 1c787e9 is 0.41 mV at slow and 0.43 mV at fast. The
width term and the second stage add about 0.03 mV.

3 Fix
-----

The pair went to 256u/1u, the loads to 60u/1u and the trim devices to 16u/1u.
The table below lists the sizes.

=================  ==============  ==============
Device             Before          After
=================  ==============  ==============
xm1p, xm1n         32u/0.5u, ng=8  256u/1u, ng=32
xm3p, xm3n         35u/0.5u, ng=7  60u/1u, ng=12
xm4p, xm4n         8u/0.5u, ng=2   16u/1u, ng=4
xrzp, xrzn         rppd 1u/6u      rppd 1u/5u
xccp, xccn         18u x 18u       28u x 28u
=================  ==============  ==============

The pair's gate capacitance rises from 68 fF to 0.72 pF per side. Through C2
it loads each output with about 0.5 pF, so the second pole falls. The first
run with the new pair read an ota2 margin of 39 degrees at typ and 36 degrees
at fast and ff_cold. The Miller capacitor went from 0.49 pF to 1.18 pF and the
nulling resistor from about 1.6 k to 1.3 k. A longer nulling resistor raised
the loop UGF at ff_cold and cost margin there, and a shorter one did the same
at fast, so 1u/5u balances the two.

Loads of 70u/1u carried more current than the 35u/0.5u ones at the same gate
voltage, because M5 stays at 0.5 um. The CMFB trim then fell to 3.8 uA at slow
and the ota2 linear swing to 0.48 V. At 60u the trim runs from 12 to 25 uA
over the corners and the swing is back at 0.56 to 0.68 V.

The loop UGF falls from 278 MHz to 145 MHz at typ. The GBW of 250 MHz in
Meitrak architecture, Section 3, is not met, and the virtual-ground impedance
1/(2 pi GBW C2) rises from about 0.3 k to about 0.55 k. The window shift
Cc Z_vg/2 then grows from about 30 ps to about 55 ps. The comp and stability
benches were not run with this int2.

4 Attempts
----------

Each attempt changed int2 on top of commit 531b556 and ran the ota2 deck with
signoff sim (schematic). The offset is the sigma of ten mismatch samples at
typ, and ff_cold is the crossing corner (ff, 1.32 V, 0 C).

====  ==========================================  ======  =========================  ==========================
Run   Change                                      V_os    ota2 PM (deg)              ota2 UGF (MHz)
                                                  (mV)    typ / slow / fast / ffc    typ / slow / fast / ffc
====  ==========================================  ======  =========================  ==========================
base  commit 3eed2bf                              1.41    66.7 / 66.9 / 61.7 / 61.5  278 / 332 / 236 / 352
A     pair 256u/1u, trim 16u/1u                   0.42    39.1 / 40.2 / 36.3 / 36.2  213 / 223 / 189 / 258
B     pair 128u/2u                                0.50    36.1 / 38.7 / 32.8 / 33.5  159 / 166 / 140 / 191
C     A with Cc 0.8 pF                            0.42    55.7 / 54.9 / 54.3 / 49.6  191 / 208 / 160 / 245
D     C with loads 70u/1u, Cc 1.1 pF              0.38    66.0 / 62.5 / 66.9 / 56.5  178 / 202 / 140 / 240
E     D with nulling resistor 1u/5u, Cc 1.35 pF   0.38    77.3 / 79.0 / 73.4 / 71.4  136 / 151 / 111 / 191
F     E with Cc 1.18 pF                                   71.5 / 73.6 / 67.7 / 66.5  145 / 158 / 121 / 197
G     F with 200 uA in M5, M6, Cc 1.1 pF                  68.5 / 65.8 / 68.0 / 59.3  177 / 202 / 141 / 242
H     F with loads 60u/1u (commit 1c787e9)        0.39    71.7 / 73.8 / 67.9 / 66.7  145 / 158 / 121 / 197
I     H with pair 340u/0.75u                              69.9 / 71.4 / 66.5 / 64.7  158 / 171 / 133 / 212
====  ==========================================  ======  =========================  ==========================

B lost margin against A, so the gate capacitance on the summing node and not
the drain capacitance on x1 sets the second pole. G raised the int2 power by
0.1 mW and still needed a new nulling resistor, and I gained 9 % of UGF for a
larger length term (0.42 mV estimated), so neither was kept.

5 Results
---------

The runs below were made with the ota2 and cmfb decks and signoff sim at
commit 1c787e9 (schematic). The ff_cold column comes from the crossing
configuration.

===========================  ======  ======  ======  =======
Figure                       typ     slow    fast    ff_cold
===========================  ======  ======  ======  =======
ota2 DC gain (dB)            62.2    61.0    61.9    65.4
ota2 loop UGF (MHz)          145     158     121     197
ota2 loop PM (deg)           71.7    73.8    67.9    66.7
ota2 linear swing (V)        0.62    0.56    0.68    0.62
int2 power (mW)              0.583   0.469   0.713   0.697
sigma(V_os), 10 samples      0.39    0.37    0.43
sigma(V_os), estimate        0.41    0.41    0.43
int2 CM loop PM (deg)        53.9    56.4    54.2    52.4
===========================  ======  ======  ======  =======

The ota2 margin was 72.2 degrees at ss_hot and 72.0 degrees at ff_hot_low.
The spread of ten samples is a coarse check. The estimate from the kit's
parameters is what shows the 0.5 mV bound, and it holds with about 15 % to
spare.

The int2 common-mode margin was 75.4, 80.7 and 73.0 degrees at typ, slow and
fast at commit 3eed2bf, with a crossover near 28 MHz, and is now about 54
degrees at 12 to 13 MHz. Two single changes on commit 1c787e9 were run with
the cmfb deck at typ. With Cc back at 0.49 pF the margin read 33 degrees, and
with 30u/0.5u loads it read 104 degrees at a 5 MHz crossover. The larger pair
and the longer loads both act on the common-mode loop, and the larger Cc
recovers part of its margin.
