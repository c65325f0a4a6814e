eld_comp: dump time constant above 1.25 ns at the slow corner
=============================================================

Seen
----

With Rc of 2.5 kohm and an 8u/16u MD transmission gate, comp_block read
tau = 0.89 ns at typ, 1.62 ns at slow and 0.70 ns at fast (schematic). A
12u/24u gate with Rc of 2 kohm made slow worse (1.76 ns). A single-finger
PMOS of 24u/0.13u as the MD switch then gave tau = 24.7 ns at typ
(comp_block, schematic).

Cause
-----

The kit's sg13_lv_pmos model is not valid for wide single fingers. At typ,
0.6 V source, 0 V gate and 27 mV drain-source voltage, one finger of 24u
conducted 3.2 uA, against 11.7 uA for 10u and 28 uA for 24u in four fingers
(DC run, schematic). Single fingers of 16u were already about 17% short of
linear. The earlier wide gates were therefore weaker than drawn.

At the slow corner the switch is also slew limited when Cc starts below
vcm, because a PMOS whose source is at vcm has only 0.6 V of gate drive.

Fix
---

Every wide PMOS of eld_comp and of the replica is drawn in fingers of 8u or
less. The 16u/2u bias mirrors of eld_bias are still single fingers. They
match one another, but were not checked against the model. The MD switch is
a 24u PMOS in four fingers with a 4u NMOS for the low side, placed on the
virtual-ground side of Rc, and Rc is 1.56 kohm (w=1u l=5.8u). comp_block
read tau = 0.66 ns at typ, 1.64 ns at slow and 0.49 ns at fast, and a worst
residue (dump or reset) of 0.73% at slow (schematic). Slow still misses 1.25
ns. The dump there is limited by the switch near 0.6 V, and a gate drive
above vdd or a dump level away from mid-rail is still needed to meet it.
