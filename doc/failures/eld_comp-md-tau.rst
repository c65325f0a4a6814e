eld_comp: dump time constant above 1.25 ns at the slow corner
=============================================================

Seen
----

With Rc of 3.6 kohm and a 2u/4u MD transmission gate, comp_block read
tau = 1.26 ns at typ (schematic). With Rc of 2.5 kohm and an 8u/16u gate it
read 0.89 ns at typ, 1.62 ns at slow and 0.70 ns at fast (schematic). A 12u/24u
gate with Rc of 2 kohm made slow worse, 1.76 ns, and raised the worst charge
error to 39% at slow and 24% at typ, because of the larger channel charge
(schematic).

Cause
-----

The dump ends with Cc near 0.6 V, where the transmission gate is weakest. At
1.08 V, ss and 0 C an 8u/16u gate measured 3 kohm at 0.6 V against 260 ohm at
0.3 V. A wider gate adds junction capacitance to Cc and channel charge to
both sides, so it does not reduce tau in proportion.

Fix
---

Not fixed. The 8u/16u gate with Rc of 2.5 kohm is kept. At slow the dump
after a 0.5 Ts window left 1.6% of the step on Cc at the next period edge
(comp_block, schematic). A gate drive above vdd or a dump level away from mid-rail is
needed to meet 1.25 ns at slow.
