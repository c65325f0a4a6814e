int2: ota2 loop short of 250 MHz and 60 degrees
===============================================

Seen
----

With ota2 scaled from ota1 (input pair 40u/0.7u, Cc 0.6 pF, nulling resistor
845 ohm) the ota2 bench read a loop UGF of 168 to 183 MHz and a phase margin
of 55 degrees at fast and 60 degrees at typ (schematic). A second sizing with
Cc 0.45 pF, a smaller input pair and 160 uA in the second stage raised the UGF
to 218 to 238 MHz and dropped the margin to 51 degrees at fast. A smaller
second-stage PMOS (64u) with a nulling resistor near 1/gm (rppd 1u/2u) made it
worse (48 degrees at fast).

Cause
-----

The gate capacitance of the second-stage PMOS and of the input pair, seen
through C2, put a third pole close to the crossover. The margin came mostly from
the left-half-plane zero of the nulling resistor, which was too far out.

Fix
---

The input pair is 32u/0.5u, the second stage runs at 160 uA, the CMFB tail is
10 uA, Cc is 0.45 pF and the nulling resistor is about 1.6 k (rppd 1u/6u), which
moves the zero below the crossover. The ota2 bench then read 319 MHz and 66.8
degrees at typ, 363 MHz and 66.4 degrees at slow, and 255 MHz and 64.3 degrees
at fast, with 0.56 mW at typ (schematic).

The common-mode fix that followed (its own note) raised the CMFB tail to
15 uA and Cc to 0.49 pF. The ota2 bench in the sign-off run of commit
caa8a4a read 340 MHz and 65.7 degrees at typ, 392 MHz and 63.4 degrees at
slow, and 264 MHz and 64.8 degrees at fast (schematic).
