eld_comp: Cc not back at vcm after RST3
=======================================

Seen
----

In the first comp_block run at typ the RST3 switches (transmission gates of
0.5u/1u NMOS/PMOS) left Cc at 0.645 V and 0.552 V after the 0.25 Ts reset that
follows a repeat period, which had charged Cc to 0.89 V and 0.33 V. The next
transition then carried that offset, and the charge error read 86% at
0.1 Ts (schematic). With 2u/4u gates the typ corner read 5.8%, but at slow
Cc was still at 0.622 V and 0.525 V after the reset and the error read 333%
at 0.1 Ts (schematic).

Cause
-----

At 1.08 V, ss and 0 C both halves of a gate near 0.6 V are close to their
threshold. The transmission gate measured 3 kohm at 0.6 V with 8u/16u
devices at that corner, so a minimum gate cannot settle 0.2 pF within 3.9 ns.

Fix
---

The RST3 gates are 6u/12u and the steering switches are 2u NMOS and 4u PMOS,
so the source and sink drains hardly move between the dump and Cc. The
comp_block bench then read a residue of 0.02% at typ, 2.9% at slow and 0.01%
at fast (schematic). The slow figure is the reset from 0.38 V, which ends
6.5 mV short of vcm, so the slow corner is not fixed yet. The first bench also started without a reset, so it now asserts RST3
for 20 ns before the first period.
