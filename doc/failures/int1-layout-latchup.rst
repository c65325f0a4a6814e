int1 layout: latch-up distance in the ota1 second stage
=======================================================

1 Seen
------

A DRC run of the drawn int1 before commit 6686f13 failed LU.a (20 um from any P+ Activ in an NWell to an n-well tie) once, in the
middle of xm5p.

2 Cause
-------

Well ties stand between the devices of a row. A MOS was split into parallel
parts only above 36 um of fingers, so the 40 fingers of xm5p (35 um) stayed
one device, and its middle was more than 20 um from a tie by the deck's
measure.

3 Fix
-----

A MOS is split into parallel parts of at most 30 um, with a tie between
parts. LVS merges the parts back into one device.

4 Results
---------

LU.a was clean from commit 6686f13.
