int1 layout: right-hand connections across the spine column
===========================================================

1 Seen
------

When the capacitors and C1 were moved to a second column on the right of
the spines, LVS of int1 failed with outp, outn, nbr and cms shorted to the
middle nodes of the interleaved input resistors, and DRC failed M3.b nine
times in the spine column.

2 Cause
-------

The rows on the left reach their spines with Metal3 tracks from the left,
and the rows on the right did the same from the right. Where a left-hand
and a right-hand track had the same height, both ran in Metal3 across the
spine column and touched.

3 Fix
-----

A connection from the right leaves Metal3 at the right edge of the spine
column and crosses to its spine in Metal5, which no left-hand track uses.

4 Results
---------

DRC and LVS were clean again at commit 934e35a.
