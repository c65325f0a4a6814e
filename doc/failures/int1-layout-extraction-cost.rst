int1 layout: cost of the extracted netlist in the loop runs
===========================================================

1 Seen
------

With Magic's extraction of int1 in the models configuration, the ota1 bench
at typ spent more than 14 minutes in the DC sweep of its swing measurement,
where the schematic took 3 s, and every operating point needed gmin
stepping. The whole-loop pilot bench at typ (signoff sim, --samples 0) then
counted 880 transistors and took 6.29 CPU seconds a clock, against 523 and
3.58 with the schematic of int1. At that ratio the loop runs of the sign-off
run would have passed the 200 CPU minute budget.

2 Cause
-------

Magic writes every gate finger as a device of its own, so the 25 devices of
int1 became 382, and the loop cost grows with the number of MOS instances.
The rppd bodies come out as nodes with capacitors alone, held by 1e15 ohm,
which leaves the DC matrix nearly singular.

3 Fix
-----

`make layout` joins the fingers that share their nets, width and length into
one device with ng fingers and summed junction areas, and leaves out the
fully shorted dummies (scripts/merge_fingers.py). Both configurations
simulate that netlist, and signoff checks that it matches the schematic and
keeps Magic's capacitance. The models configuration sets rshunt = 1e12 ohm
for the floating bodies.

4 Results
---------

The table gives the runs at typ of commit 79f87e4 against those of Magic's
netlist at commit c5ed52d (same layout).

============================  ===============  ===============
Figure                        Magic's netlist  Merged netlist
============================  ===============  ===============
MOS devices of int1           382              25
pilot, CPU s a clock          6.29             4.30
ota1 bench, whole run         17 s             6 s
ota1 UGF (MHz)                188              200
ota1 phase margin (deg)       64.0             66.6
============================  ===============  ===============

Both ota1 runs had rshunt. The wiring capacitance is the same in both
netlists, so the change of UGF and phase margin comes from describing the
fingers one by one.
