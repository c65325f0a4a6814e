eld_bias: replica amplifier gain and offset
===========================================

Seen
----

The first replica amplifier (5-transistor OTA, NMOS pair 4u/1u, PMOS loads
2u/1u, 1 pF) gave a loop gain of 28 dB and a replica current of 6.41 uA at
typ instead of 6.25 uA, with the replica node 6 mV below vcm (replica bench,
schematic). PMOS loads of 1u/4u then raised their gate-source voltage to
0.82 V, pushed the input pair into triode and left the loop with a gain below
one at slow (replica bench exited with an error at slow).

Cause
-----

The NMOS devices of this kit lose much of their output resistance to DIBL at
lengths of 2 um and below, so the OTA gain was near 30. The output sits at the
gate voltage of the replica sink while the diode side sits at vdd minus a PMOS
gate voltage, and that difference divided by the OTA gain appears as offset.

Fix
---

The pair is 2u/8u, the loads 8u/4u, the sink 1u/4u and the compensation
capacitor 1.5 pF. The replica bench read 34.2 dB, 75.6 degrees and 6.31 uA at
typ, 35.3 dB, 74.7 degrees and 5.67 uA at slow, and 31.5 dB, 79.0 degrees and
7.03 uA at fast (schematic). The replica node is still 2 to 7 mV from vcm, which
is up to 2.6% of the current at fast. A cascoded or two-stage amplifier is
needed to take this below 1%.
