int1: ota1 DC gain below 55 dB
==============================

Seen
----

The first sizing of ota1 (input pair 48u/0.5u, plain NMOS sinks 60u/1u,
second stage 300 uA) gave 48.6 dB in the ota1 bench at typ (schematic),
against 55 dB. The loop itself was fine (UGF 207 MHz).

Cause
-----

The sg13_lv NMOS output resistance is low at these currents: the input pair
showed 11 k and the sinks 10 k at the operating point, so each stage gave only
about 24 dB. Lengthening the devices helped little. The sinks with L = 2 um
still showed 12 k, and an input pair of 192u/2u raised the gain by 1.5 dB but
pulled the loop UGF down to 137 MHz with 46 degrees of margin (ota1, typ),
because its gate capacitance loads the output through C1.

Fix
---

The output sinks are cascoded, with the cascode gates at ib and a 14 k rppd
between ib and the reference diode so that the sinks keep about 0.25 V. The
second-stage PMOS is made wide (160u/0.5u) so that the first-stage output sits
higher and the input pair keeps more drain voltage. The input pair is 64u/0.7u.
The ota1 bench then read 61.5 dB at typ, 60.0 dB at slow and 61.3 dB at fast
(schematic).
