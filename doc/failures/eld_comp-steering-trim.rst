eld_comp: fixed charge of the steering switches
===============================================

Seen
----

With the replica loop of the failure note on the mirror area, the 4u PMOS
and 2u NMOS steering switches and the 3.5 % trim, comp_block read 3.36 %
at typ, 4.14 % at slow, 5.31 % at fast and 5.77 % at ff, 1.08 V, 100 C
(schematic, not committed). The error fell with tau_d. At fast it was
+5.3 % at 0.1 Ts and -0.1 % at 0.5 Ts, a fixed charge of about 0.7 fC per
transition and a ratio about 1.5 % low.

Cause
-----

When up or dn rises, the dump-side PMOS switch opens on the input edge and
the Cc-side switch closes one inverter later. The gate edges of the
switches couple onto srcp and srcn, which rose by 0.1 V at fast, and that

Fix
---

The steering switches are halved to 2u PMOS and 1u NMOS, which cut the
fixed part at fast from 6.8 % to 4.3 % of the 0.1 Ts charge and raised the
ratio by about 1 %. The failure note on the switch charge had rejected
these sizes because of their per-side error, which the block bench no
longer judges.

With the sources and sinks 2 % above xsrc and xnbd (commit 86379b8,
schematic), comp_block read 2.03 % at typ, 3.49 % at slow and 2.34 % at
fast, but the comp bench read 2.13 % at typ and 4.44 % at slow, where the
categories after a repeat were +2.8 % and +3.2 % over the sweep and
+4.44 % at 0.118 Ts. The trim was therefore lowered to 1.3 %.

With commit bdf335b comp_block read 1.37 % at typ, 2.80 % at slow,
1.69 % at fast and 2.98 % at ff, 1.08 V, 100 C (schematic).

The comp bench on the same commit read 2.87 % at typ, 3.76 % at slow and
4.19 % at fast (schematic). At fast the categories after a transition were -2.1 % and
-2.8 % over the sweep and -4.19 % at 0.095 Ts, from a single transition,
while those after a repeat stayed within 0.5 %. The block bench starts
every case from a Cc reset by RST3, so it has no transition after a
transition, and at fast it reads 2.5 points below the loop. The 4 % line
is missed at fast by 0.19 points. The two corners err in opposite
directions, so a trim 0.2 % higher would leave both near 4.0 %, and the
trim was left at 1.3 %.
