int1 layout: tabs of the dummy C1 units
=======================================

1 Seen
------

In the first DRC run of the drawn int1, M5.b failed between two units of
the dummy ring of C1. In the first simulation of the extracted int1 (ota1
deck, typ), every operating point needed gmin stepping and the DC sweep of
the swing measurement did not finish in 14 minutes.

2 Cause
-------

Each dummy unit had its top plate tied to its own bottom plate through a
Metal5 and TopMetal1 tab into the 3 um gap to its right, or to its left in
the last column. At the right end two tabs met in one gap, 0.2 um apart.
The dummy plates were also tied to nothing else, so the extracted netlist
held 16 nodes with capacitors alone.

3 Fix
-----

Every dummy tab points out of the array, where only the guard ring lies,
and a via stack from the tab to a Metal1 strap ties both plates to the
ring and so to vss. LVS drops the dummies as shorted devices.

4 Results
---------

M5.b was clean from commit 6686f13. With the dummies on vss (commit
e4f4518) the floating nodes of C1 were gone. The rppd bodies still leave
floating nodes, see the extracted-layout section of the int1 layout
datasheet.
