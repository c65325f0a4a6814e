ota1, ota2 benches: DC servo and swing measure
==============================================

Seen
----

In the first ota1 bench at typ the linear-swing sweep ended with the outputs
at the rails and the servo node at about 1e6 V. Later, at slow, the swing
measure returned a point at the end of the sweep (about 0.96 V) in place of the 6 dB point.

Cause
-----

The servo had a DC gain of 1e6 and no limit, so the sweep converged to a false
point. Where the servo clips, the OTA input stops moving, and a gain taken as
1/slope of the input turned into a large spike that set the peak.

Fix
---

The servo gain is 1000 with a tanh limit of 0.25 V per side, and the gain is
taken as the ratio of the output and input slopes, which falls to zero where
the servo clips. The 6 dB points are searched outward from zero.
