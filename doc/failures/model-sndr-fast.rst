Loop model: SNDR below 64 dB at the fast corner
===============================================

Seen
----

The model bench at fast read sndr_db = 63.72 dB against the
specification's 64 dB, with 69.3 dB at slow and about 70 dB at typ (model
bench, parameters from block runs, int1 extracted). Without compensation
the fast corner read 46.7 dB.

Cause
-----

The comparator decides with a memory of its last decision. A staircase of
1 mV steps from -15 to +15 mV and back flips at +5.5 mV going up and at
-6.5 mV going down at fast, so its threshold moves by 6.0 mV against the
last decision. The same run gave 3.5 mV at typ and 1.5 mV at slow. A
source resistance of 10 ohm, 1 kohm or 5 kohm moved the fast figure only
between 6.5 and 5.0 mV, so it is held inside the comparator and is not
kickback through the source. The ten-millivolt bench of the comparator
alternates the sign of its input and cannot see it.

With the fast parameter file and the hysteresis set to zero, the same
record read 68.75 dB. Clipping at the linear swing (lifted to 5 V: no
change, 64.27 dB) and the noise (all three sources off: 64.42 dB) were
not the cause. The extremes of the int2 output grew from 0.20 to 0.25 V
with the hysteresis.

Fix
---

The comparator now buffers outp and outn with equal inverters and sets a
NOR latch from them, as the failure note on the comparator memory
describes. The block run then gave no hysteresis at any corner (below the
1 mV step of its staircase), and the model bench read sndr_db = 69.46 dB
at fast, 70.12 dB at typ and 69.05 dB at slow (model bench, parameters
from block runs, schematic comparator). The sndr row left the pending
list.
