eld_comp: channel and overlap charge of the wide switches
=========================================================

Seen
----

With the MD switch moved to the virtual-ground side of Rc and no dummy,
comp_block read a charge error of 160% at fast (schematic). Both sides
received about 17 fC more than expected at 0.1 Ts. Adding 6u NMOS
halves to RST3 and 4u NMOS halves to MD with PMOS dummies only gave 28% at
every corner, and NMOS dummies of half size still left about -1.2 fC on
each Cc, 15% at typ (comp_block, schematic).

Cause
-----

At turn-off the overlap of the switch on the Rc side couples the gate step
onto a node that is no longer tied to outp, so it ends on Cc. That charge
is not returned within the period. A bare NMOS adds electrons onto Cc in
the same way.

Fix
---

Every switch on Cc and on the Rc side of MD has a dummy of its own type
with source and drain on that node. The PMOS dummies are half size and are
driven from a second inverter, so they turn on only after the switch is off.
The NMOS dummies are driven by the complement that rises after the switch
turns off, and are full size, because half size left the error above. The
dummy sizes were tuned on comp_block at the three corners only, and
mismatch was not run.

The source side still reads about 3% less charge than the sink side at
0.5 Ts (typ). The drain of the 16u source follows Cc during the window and
its charge is dumped into vcm afterwards. Narrower steering switches (2u
PMOS, 1u NMOS) balanced that, but moved the 0.1 Ts errors to 11.5% at fast,
so the 4u/2u switches are kept.
