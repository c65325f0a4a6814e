eld_comp: Cc not back at vcm after RST3
=======================================

Seen
----

In the first comp_block run at typ the RST3 switches (transmission gates of
0.5u/1u NMOS/PMOS) left Cc at 0.645 V and 0.552 V after the 0.25 Ts reset that
follows a repeat period. The charge error read 86% at 0.1 Ts (schematic).
With 6u/12u gates the slow corner still ended 6.5 mV short of vcm, a residue
of 2.9% and a charge error of 12.5% (comp_block, slow, schematic).

A 24u PMOS alone (four fingers) then reset Cc from above vcm, but from 0.355 V
it ramped at about 85 mV/ns and ended 10 mV short at slow. The charge error
read 26% at 0.1 Ts after a repeat (comp_block, slow, schematic).

Cause
-----

At 1.08 V, ss and 0 C an NMOS with its source near 0.6 V is almost off, and a
PMOS whose source is held at vcm has only 0.6 V of gate drive, so it is slew
limited when Cc starts below vcm. The first bench also started without a
reset, so it now asserts RST3 for 20 ns before the first period.

Fix
---

RST3 is a 24u PMOS (four fingers) with a 6u NMOS. The NMOS carries the reset
from below vcm, where its gate drive is high. Each device has a dummy on Cc
(see the note on switch charge). comp_block read a worst residue (dump or
reset) of 0.015% at typ, 0.73% at slow and 0.014% at fast, and a charge
error of 0.6% at slow after a repeat at 0.1 Ts (schematic).
