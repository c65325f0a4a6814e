Comparator resolution at the slow corner
========================================

Seen
----

The comparator bench at the slow corner gave ``t_resolve_ns = 0.602`` for a
10 mV input (schematic), against the 0.6 ns limit of the architecture. The
first sizes were a 16 um tail and input pair, a 3 um NMOS and 1.5 um PMOS
latch, and 1 um devices in both NAND gates of the set-reset latch. The
typical corner gave 0.348 ns.

Cause
-----

The decision that makes ``q`` fall passes through both NAND gates: ``outp``
falls, ``qb`` rises, and only then does ``q`` fall. At the slow corner this
took 0.31 ns after ``outp`` crossed half supply, against 0.19 ns for a
decision that makes ``q`` rise. The latch gates also loaded the StrongARM
outputs.

Fix
---

The NAND pull-ups driven by the StrongARM outputs were made 2 um and the
cross-coupled pull-ups 0.5 um, so the reset path of the latch no longer
fights a strong holding device. The regenerative latch was reduced to 2 um
NMOS and 1 um PMOS to unload ``outp`` and ``outn``. The same bench then gave
0.545 ns at slow, 0.329 ns at typ and 0.227 ns at fast (schematic).
