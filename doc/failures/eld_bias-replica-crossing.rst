eld_bias: replica loop margin at ff, 1.32 V, 0 C
================================================

Seen
----

With the replica loop closed through the PMOS copy xrsrc (failure note on
the mirror area), the replica bench read 56.54 deg at the crossing corner
ff, 1.32 V, 0 C (`make crossings`, commit 680eac4, schematic), against the
60 deg of replica_pm. At typ, slow and fast it read 60.24, 65.62 and
66.55 deg, and the startup bench 163.3, 197.7 and 180.1 ns.

Cause
-----

The dominant pole is the gate capacitance of the PMOS mirrors on pb. The
next poles are the rep node (the 40 kohm unit against the drain of xrsrc
and the gate of xinfb) and the amid diode of the amplifier's load. In
the cold fast corner the amplifier's gm and the mirror's gm are highest,
so the loop's crossover moves towards those poles.

What was tried
--------------

Each attempt was run with the replica and startup benches at ff_cold and
at slow (`signoff sim`, scratch copy of commit 8dc49ca, schematic). A
capacitor from pb to vdd lowers the crossover, but it also slows the
settling of pb and nb after the supply ramp, and nb is the last node to
settle at slow.

=====================================  ==============  ==============
Variant                                replica PM,     settle at slow
                                       ff_cold (deg)   (ns)
=====================================  ==============  ==============
as built, no capacitor                 56.54           197.7
0.6 pF on pb                           60.87           228.5
0.6 pF on pb, 80 uA start-up pull      60.87           230.5
0.3 pF on pb                           58.80           213.1
=====================================  ==============  ==============

The stronger start-up pull did not move the settling, because the tail
after the pull is the replica loop's own small-signal settling into nb.
No variant met both 60 deg at ff_cold and 200 ns at slow. The design is
left as built, and the crossing miss stays in the pending list. A mend
needs a second pole further out (a smaller xinfb gate or a lower
resistance at rep), or nb driven faster after the ramp.
