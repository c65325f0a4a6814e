Comparator: memory of the last decision
=======================================

Seen
----

The comparator block run of the loop model (a staircase of 1 mV steps
from -15 to +15 mV and back, schematic) gave a hysteresis of 6.0 mV at
fast, 3.5 mV at typ and 1.5 mV at slow, positive where the comparator keeps
its last decision. With it the model bench read 63.72 dB SNDR at fast, as
the failure note on the model SNDR at fast describes. The comparator bench
alternated the sign of a 10 mV input and could not see it.

Cause
-----

The NAND set-reset latch took outp and outn directly. The load that each
StrongARM output saw depended on the state of the latch, because the
series NMOS below the input device either conducted or floated and the
PMOS drain sat at q or qb. The output that fell last time was the lighter
one and fell faster again. A first cut of the fix below, with equal
inverters between the StrongARM and a NOR latch of 2 um PMOS and 1 um
NMOS, took the fast hysteresis from 6.0 mV to 0.5 mV in the same block
run, so the memory was held in the latch load and not in the StrongARM.

Fix
---

outp and outn now drive two equal inverters (2 um PMOS, 0.5 um NMOS),
whose outputs setp and setn set a NOR latch, so the StrongARM outputs see
the same load whatever the latch holds. q still rises when inp > inn. The
rise of q passes through three stages, so the series PMOS of its NOR gate
were made 4 um and the NMOS that pulls qb low 3 um. The qb gate is small
because only q is timed. The comparator grew from 19 to 23 transistors.

The comparator bench now also decides +2 mV after -15 mV and after
+15 mV, and -2 mV after both, and prints ``memory_cases``, the number of
pairs whose two decisions differ (0 without memory, whatever the offset).
The table below gives the figures before and after. The hysteresis comes
from the block run of the model, the other columns from the comparator bench
(``signoff sim signoff/meitrak.toml comparator --corner CORNER --samples 0``),
all on the schematic.

=======  =====  ===============  ============  ============  ===========
Corner   Latch  Hysteresis (mV)  memory_cases  t_resolve_ns  kickback_mv
=======  =====  ===============  ============  ============  ===========
typ      NAND   3.5              2             0.329         22.5
typ      NOR    0.0              0             0.294         22.6
slow     NAND   1.5              0             0.548         14.4
slow     NOR    0.0              0             0.502         14.9
fast     NAND   6.0              2             0.227         30.7
fast     NOR    0.0              0             0.188         30.5
=======  =====  ===============  ============  ============  ===========

The staircase steps by 1 mV, so a hysteresis of 0.0 means below about
0.5 mV. A 2 mV step cannot see the 1.5 mV of the old latch at slow.

The model bench then read sndr_db = 69.46 dB at fast, 70.12 dB at typ and
69.05 dB at slow, with cmp_hysteresis = 0 at every corner
(``signoff sim signoff/meitrak.toml model --corner CORNER --samples 0``).
