Delay line step at the slow corner
==================================

Seen
----

A sizing deck of the delay line alone (the line with its flip-flop load,
all 32 settings, not kept in the project) gave a largest step of 0.91 ns at
the slow corner and 0.52 ns at typ, against 0.78 ns. The output inverter of
each pair was 0.5 um NMOS and 1 um PMOS, and the transmission gates were
0.5 um and 1 um.

Cause
-----

The steps were not additive. The delay that section 0 adds was 0.36 ns with
section 1 bypassed and 0.23 ns with section 1 in the path, at typ. A
bypassed section joins its input and output through its gate, so a driver
sees the gates and cap-free nodes of every bypassed section behind it. The
weak output inverter was slowed by that ladder while the bench source,
which drives the bypass path, was not.

Fix
---

The output inverter of every pair was made 2 um NMOS and 4 um PMOS and the
transmission gates 1 um and 2 um, and the caps were refitted at typ. The
interaction fell to 0.04 ns, and the dline bench (schematic) gave the steps
listed in the delay line section of the block notes.
