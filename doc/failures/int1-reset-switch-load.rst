int1: reset switch load on the ota1 margin
==========================================

1 Seen
------

The first reset switch across each C1 was a transmission gate of a 320u/0.13u
PMOS (well on vdd) and a 16u/0.13u NMOS, sized for 134 ohm at ss, 1.08 V and
0 C. The ota1 deck at fast (signoff sim, schematic, --samples 0) then gave
pm_deg = 58.9 and ugf_mhz = 158, against 65.6 and 173 before the switch, so
the ota1_pm row failed. The same switch shrunk to 1u gave 65.6 degrees, so the
loss came from the switch alone. Moving the whole device onto the summing
nodes gave 60.0 degrees and onto the outputs 58.0 degrees, so both sides
counted.

2 Cause
-------

At 0.6 V and the slow corner the NMOS is nearly off and the PMOS carries the
31 uA of reset alone, with about 0.1 V of body effect from its well on vdd.
The PMOS therefore had to be wide, and its junctions loaded both the summing
node and the ota1 output.

3 Fix
-----

The PMOS wells are tied to the summing nodes. The body effect vanishes, the
same on-resistance needs less than half the width, and the output-side
junction now sits across C1 instead of on ground. The well-to-substrate
capacitance is added on the summing nodes as an estimated load (40 fF a side
in int1 and 15 fF in int2).

============  ========================  ========================
Item          Before                    After
============  ========================  ========================
PMOS          320u/0.13u, well on vdd   144u/0.13u, well on sp/sn
NMOS          16u/0.13u                 8u/0.13u
R_on at ss    134 ohm                   124 ohm
============  ========================  ========================

Note that the output junction is forward biased when an output rises more
than about 0.3 V above its summing node. The stability run at fast took
int1 to 64.7 % of its +-0.64 V differential swing, about 0.21 V on each
output (sign-off run of commit 5d6c047).

4 Results
---------

The table below gives the ota1 deck run with signoff sim and --samples 0
(schematic), before the reset switches and with the fix. The "before" column
is the tree without any reset switch.

=============  ========================  ========================
Figure         before (typ/slow/fast)    after (typ/slow/fast)
=============  ========================  ========================
pm_deg         68.3 / 70.4 / 65.6        64.5 / 67.2 / 61.6
ugf_mhz        207 / 221 / 173           191 / 200 / 163
gain_db        60.3 / 59.2 / 59.9        60.1 / 59.1 / 59.7
=============  ========================  ========================

The startup deck held int1 at 2.8, 8.7 and 0.7 mV differential (typ, slow,
fast) with rst_n low and DAC1 in its reset state.
