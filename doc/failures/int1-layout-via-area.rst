int1 layout: Metal area of stacked vias
=======================================

1 Seen
------

The first DRC run of the drawn int1 failed M2.d and M4.d (minimum area
0.144 um2) at the via stacks that join the guard rings and the C1 lines to
their Metal3 connections. Once the right-hand connections of the row layout
crossed its spine column in Metal5, M4.b (0.21 um spacing) failed between
the stacks of neighbouring tracks.

2 Cause
-------

Each via of a stack had a 0.29 um pad on both layers, 0.084 um2. Where a
layer carries nothing but the pad between the via below and the via above,
the pad alone is the whole shape. Pads of 0.40 um met the area rule but
left 0.20 um between stacks on tracks 0.6 um apart.

3 Fix
-----

The pads inside a stack are 0.38 um square (0.144 um2). The end pads stay
at 0.29 um, because they join a wire.

4 Results
---------

M2.d and M4.d were clean from commit 6686f13, and M4.b from commit 934e35a.
All three stayed clean at the 1.2 um pitch of commit 8b4e501, and in the
mirrored layout, whose bridges and capacitor tabs use the same stacks.
