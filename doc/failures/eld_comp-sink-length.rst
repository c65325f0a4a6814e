eld_comp: NMOS sink output resistance
=====================================

Seen
----

A characterisation run of the planned sink (sg13_lv_nmos 4u/2u, 6.25 uA from a
diode of the same size, ss, 1.08 V, 0 C) gave 6.26 uA at a drain of 0.4 V and
6.72 uA at 0.6 V (schematic). Over the Cc swing of 0.35 to 0.85 V the ratio
moved by far more than the 2% allowed for the source ratio.

Cause
-----

DIBL in the short NMOS channel. The PMOS of the same length moved by about 2%
over the same range.

Fix
---

The sinks and the nb diode are 2u/8u, which moved by 2.6% between 0.4 and
0.6 V in the same run, and the sources and the pb diode are 16u/4u. Cascodes
were not used because the swing leaves about 0.2 V of headroom at 1.08 V.
