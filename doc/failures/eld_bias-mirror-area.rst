eld_bias: mirror area against the replica loop
==============================================

Seen
----

A DC run of eld_bias and eld_comp with 30 mismatch seeds at typ (not a
project bench, each source and sink held at vcm and compared with
2 I_DAC2 of two rppd units) gave a one-sigma error of 2.02 to 2.23 % per
current at commit 57cefb9 (schematic). The budget allows 1 % (architecture,
Section 6.5).

Four times the area in every mirror (NMOS 2u/8u, PMOS 16u/4u, replica pair
4u/8u, loads 12.8u/4u) brought the spread to 1.02 to 1.14 %, but the
replica bench then read 45.0 degrees at typ and 42.9 degrees at slow
(schematic). An NMOS mirror of 8u/32u still left 0.59 to 0.71 %, so the
NMOS pair was the largest term and a larger pair was needed.

Cause
-----

The replica loop ran from the amplifier output pb through xsrc into the
nb diode and back through xsink to the resistor. The gates of xnbd, xsink
and both eld_comp sinks sit on nb, which only the 1/g_m of xnbd drives, so
their area set a pole inside the loop at a few MHz.

Attempts
--------

1. The amplifier drove nb directly, so that the NMOS gates became its
   dominant pole, and a copy xncp fed the pb diode. The replica bench read
   69.5 degrees at typ, but the nominal error moved by 7.7 points between
   slow and fast. The amplifier output sat at nb while its diode side sat
   at vdd minus a PMOS gate voltage, which left rep 7.3 mV from vcm at
   fast, and the drain of xncp followed pb from 0.51 to 0.86 V.
2. With the loop of the final design below, the replica node settled
   slowly at start-up, 216 to 236 ns on the startup bench (schematic).
   nb crawled up at the current of xsrc into about 1.7 pF of gates. A
   pull-up on nb, released by a half copy of xnbd, overshot to 0.76 V at
   fast and made it 295 ns.
3. Two units of xsrc into two units of xnbd (3u/12u) halved the time
   constant of nb, but pb then settled last, at 255 ns at slow, because it
   carried 1.2 pF of xcomp besides about 3 pF of source gates.

Fix
---

The loop now closes through a PMOS copy alone. xrsrc drives the replica
resistor from rep to vcm, and the amplifier holds rep at vrefp, so the
current is (vrefp - vcm)/R as before. xsrc1 and xsrc2 feed the two nb
diodes outside the loop, and nb settles in about 20 ns. The gates of the
PMOS mirrors form the dominant pole on pb, and xcomp is removed. The pb
pull-down at start-up was doubled to 40 uA.

===============================  ==============  ================
Device                           Size            Reason
===============================  ==============  ================
xrsrc, xsrc1, xsrc2, sources     16u/4u, ng=4    0.3 % a device
xnbd1, xnbd2, sinks              3u/12u          0.65 % a device
replica pair                     4u/8u           offset 0.4 %
amplifier loads                  12.8u/4u        density of xsrc
===============================  ==============  ================

The DC run above gave 0.68 to 0.80 % per current with commit a36748a,
and with the 3.5 % trim of the time the nominal error of each current
stayed within 0.8 points over typ, slow and fast. The replica bench
read 60.3, 65.7 and 66.6 degrees and the startup bench 165, 198 and
181 ns at typ, slow and fast (commit 86379b8, schematic). The sources of
the replica current moved from vrefp to vdd, and the block draws 14 uA
more at typ.
