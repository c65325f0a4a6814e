eld_bias: replica amplifier gain and offset
===========================================

Seen
----

The first replica amplifier (5-transistor OTA, NMOS pair 4u/1u, PMOS loads
2u/1u, 1 pF) gave a loop gain of 28 dB and a replica current of 6.41 uA at
typ instead of 6.25 uA, with the replica node 6 mV below vcm (replica bench,
schematic). PMOS loads of 1u/4u then pushed the input pair into triode and
left the loop with a gain below one at slow (replica bench exited with an
error at slow). With a 2u/8u pair and 8u/4u loads the replica node was 2 to
7 mV from vcm, and the sources and sinks of eld_comp were 5.5% above the
bench I_DAC2 at fast and 2.5% below at slow (DC run, schematic).

Cause
-----

The NMOS devices of this kit lose much of their output resistance to DIBL at
lengths of 2 um and below, so the OTA gain was near 30. Its output sat at the
gate voltage of the replica sink while the diode side sat at vdd minus a PMOS
gate voltage, and that difference divided by the gain appeared as offset.
The copy from the sink gate to pb then had its drain at pb, which moves from
0.50 V at slow to 0.84 V at fast.

Fix
---

The amplifier output is now pb. It drives xsrc, a copy of the eld_comp
sources, whose drain is the nb diode (a copy of the sinks), and nb drives
the replica sink on the resistor. The loads (6.4u/4u) run at the current
density of xsrc, so both amplifier nodes sit at one level, and every copy
has its drain near 0.6 V. The DC run then put both copies within 1% of
the bench I_DAC2 at every corner for drain voltages of 0.55 to 0.75 V, with
the replica node 1.3 to 1.9 mV above vcm (schematic).

Without a compensation capacitor the phase margin was 45 to 56 degrees,
and with 0.75 pF it was 58 to 65 degrees. With 1.5 pF on pb and a 5 uA tail
the replica bench read 39.7 dB, 66.5 degrees and 6.28 uA at typ,
39.5 dB, 65.7 degrees and 5.73 uA at slow, and 38.4 dB, 70.2 degrees and
6.87 uA at fast (schematic).

With that capacitor to vss, pb started at 0 V and slewed at the tail
current, and at fast the replica node was still 0.596 V at 580 ns in
comp_block (schematic). The capacitor goes to vdd instead, so pb starts at
vdd, which is nearer its final level. The replica node then read 0.5989 V
at 400 ns and 0.6006 V at 580 ns at fast, and 0.6004 V at 580 ns at slow
(comp_block, schematic). comp_block starts its first period at 600 ns.
