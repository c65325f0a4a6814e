.. ==========================================================================
.. int1_layout.rst  First integrator layout datasheet
.. ==========================================================================

int1 first integrator layout
============================

1. Description
--------------

The first integrator (int1, spice/int1.sp) is drawn by scripts/int1_layout.py
in KLayout from the IHP SG13G2 PCells (sg13_lv_nmos, sg13_lv_pmos, rppd and
cap_cmim). The script reads the device lines of spice/int1.sp and takes every
w, l and ng from them, so a resized device only needs a rerun. Devices the
floorplan does not name join the last row of their kind. `make layout` (part
of `make all`) writes build/int1.gds and the extracted netlist
build/int1_pex.spice, and `make doc/int1_layout.png` redraws the picture
below.

.. image:: int1_layout.png
   :width: 600

The cell measured 422.0 um x 264.8 um (111,740 um2 of bounding box) at commit
49e3a73, with ota1 sized for noise (input pair 128u/0.7u, loads 120u/1.5u).
The load gate switches of ota1 and their resistors took it to 424.4 um x
273.2 um (115,939 um2).
A large part of that box is empty, because both columns are aligned to the
spine column between them.

2. Floorplan
------------

The devices sit in rows. Each row has a routing channel below it, which takes
the sources, drains and lower resistor ends, and one above it, which takes
the gates and upper ends. Every net that leaves a row runs in its channel as
a Metal3 track to its own Metal4 spine. The spines stand side by side at a
1.2 um pitch in one column. The rows on the left of the spines are listed
below from bottom to top.

=====  =========================================================  ===========
Row    Devices                                                    Well / tie
=====  =========================================================  ===========
1      xrinp, xrdacp, xrinn, xrdacn, interleaved                  substrate
2      the other rppd (xrb, xrlp/n, xrzp/n, xrsp/n)               substrate
3, 4   xm1p, xm1n, common centroid inside a ptap ring             vss ring
5      xm7, xm8, xm9, xmb, xmt                                    ptap
6      xm6p, xm6n, xm6cp, xm6cn                                   ptap
7      xrin, xswpn, xswnn                                         ptap
8      xm4p, xm4n, xm3p, xm3n                                     NWell vdd
9      xrip, xm11, xm10, xm5p, xm5n                               NWell vdd
10     xswpp, xswnp                                               NWell sp, sn
=====  =========================================================  ===========

The right-hand column holds the capacitor row (xclp/n, xccp/n, xcsp/n) and
the C1 array above it. Its connections cross the spine column in Metal5,
so they never meet a left-hand track. The reset-switch PMOS devices keep
their own n-wells, tied to sp and to sn, 4.4 um apart.

Every MOS row has a tie strip between its devices and a dummy at each end.
A MOS of more than 30 um of fingers is split into parallel parts with a tie
between them, which keeps every P+ Activ within the 20 um latch-up distance.
rppd segments are at most 40.5 um long and are joined head to head, and each
segment carries EXTBlock from the PCell.

3. Matching structures
----------------------

The matched groups are listed below.

===============  ======================================================  ==============
Group            Structure                                               Dummies
===============  ======================================================  ==============
xm1p, xm1n       4 parts each, ABBA over BAAB, one ptap ring around      2 per row, vss
xm3, xm4, xm5    p and n devices side by side in one row                 row ends, vdd
xm6, xm6c        p and n devices side by side in one row                 row ends, vss
R_in, R_dac1     halves in the order A B C D D C B A                     2, on vss
C1               8 units, ABBA over BAAB, inside a ring of 16 units      16, on vss
===============  ======================================================  ==============

For R_in and R_dac1, A to D stand for xrinp, xrdacp, xrinn and xrdacn. In
the C1 array, A is the sp side (top plate sp, bottom plate outn) and B the
sn side. The top plates are joined by TopMetal2 lines over the rows, and the
bottom plates by Metal4 lines in the gaps between the rows, so that no line
runs under a bottom plate of the other side. The dummy units have both plates
tied to the array's ptap ring. A pair dummy has its gate, source and drain on
its rail, and LVS drops it as a shorted device.

4. Verification
---------------

The configuration signoff/int1.toml (kind analog, kit ihp-sg13g2, corners typ,
slow and fast of the specification) checks the layout. The run below is
`signoff run signoff/int1.toml -j 1` at commit 8fc9a4a. It took 26 s and
ended in SIGNOFF PASS.

==============  =========================================================
Check           Result
==============  =========================================================
drc             no violation (kit KLayout deck, density and antenna off)
lvs             50 devices and 17 ports match (Magic and netgen)
pex             1344 fF of wiring in build/int1_pex.spice
spec            noise 32.84 / 31.66 / 37.76 uVrms at typ / slow / fast
faults          int1_layout_cross caught by lvs
==============  =========================================================

In the sign-off run of commit 49e3a73 (`.ci/run` on a clean clone) the
same configuration ended in SIGNOFF PASS again, with the resized ota1. Its
noise row read 24.59, 24.38 and 26.98 uVrms at typ, slow and fast on the
extracted int1, and the planted layout fault was caught by LVS.
The sign-off run of commit 20ac4ea, with the load gate switches of ota1 and
their resistors placed by the same script, ended in SIGNOFF PASS as well,
with the noise row at 24.59, 24.38 and 26.98 uVrms and the layout fault
caught by LVS.

The noise row uses benches/int1_noise.sp. It holds the extracted int1 alone,
loaded by the int2 input resistors (2 x 21 k a side) to a node at vcm, and
integrates the input-referred noise from 100 Hz to 500 kHz. The planted
fault tests/faults/int1_layout_cross.patch wires the drain of one xm1p part
to x1n, and only the GDS is rebuilt before LVS.

The floorplan was also drawn from the resized int1.sp of the noise study
(xm1 128u/0.7u, xm3 120u/1.5u, new source resistors). That layout passed DRC
and LVS with no change to the script.

5. Extracted netlist
--------------------

Magic extracts every gate finger as a device of its own, 382 in all. The
whole-loop pilot bench at typ took 6.29 CPU seconds a clock with that
netlist, against 3.58 with the schematic of int1. `make layout` therefore
extracts int1 with `signoff extract` and joins the fingers that share their
nets, width and length into one device with ng fingers
(scripts/merge_fingers.py). Drain and source areas and perimeters are summed
per net, every capacitor is kept, and devices with all four terminals on one
net (the dummies) are left out. The result, build/int1_pex.spice, has 25
MOS devices like the schematic, and both configurations simulate it
(`extracted`). The pilot then took 4.30 CPU seconds a clock.

The table gives the wiring capacitance of the main nets in that netlist,
each net summed over all its neighbours. The estimate column is the wire load
that spice/int1.sp carried before the layout existed.

=========  ============  ============
Net        Extracted fF  Estimate fF
=========  ============  ============
outp       197           10
outn       211           10
sp         135           50
sn         140           50
x1p        104           3
x1n        105           3
lg         87            3
nbr        121           -
tail       44            2
gp, gn     20, 21        3
zp, zn     18, 20        -
cms        41            2
cmo, cmg   32, 11        3
=========  ============  ============

About 30 fF of each output is the edge of the C1 plates to the other side's
summing node, in parallel with C1. The bottom plates of C1 and of the Miller
capacitors are on the outputs, as the order of their nodes in int1.sp sets.

The rppd bodies come out of the extraction as nodes with capacitors alone,
held only by 1e15 ohm. Every operating point then needs gmin stepping, and in
the first extracted run the DC sweep of the ota1 swing had not finished after
14 minutes. The models configuration therefore sets rshunt = 1e12 ohm. A
hand rerun with it gave the same ota1 figures to four digits, and the whole
ota1 bench at typ then took 17 s.

6. Extracted performance
------------------------

The rows that int1 sets were run with `signoff sim signoff/meitrak.toml BENCH
--samples 0` at commit 79f87e4, where int1 is the merged extracted netlist
and int2 and the comparator are schematics. The schematic column is the
datasheet's (estimated wire loads).

=======================  ===================  ===================  =======
Figure (typ/slow/fast)   Schematic            Extracted int1       Limit
=======================  ===================  ===================  =======
ota1 gain (dB)           59.0 / 58.2 / 58.5   59.1 / 58.2 / 58.5   55 min
int1 loop UGF (MHz)      215 / 233 / 177      200 / 214 / 167      150 min
int1 loop PM (deg)       70.9 / 73.2 / 67.5   66.6 / 69.2 / 63.4   60 min
int1 CM loop PM (deg)    64.4 / 65.9 / 63.4   60.0 / - / 58.8      45 min
ota1 swing (V)           -                    0.635/0.566/0.748
noise (uVrms, typ)       32.8                 32.9                 40 max
=======================  ===================  ===================  =======

Ten mismatch samples of the ota1 bench at typ gave a gain of 59.02 to 59.10
dB, a UGF of 193 to 204 MHz and a phase margin of 66.3 to 66.8 degrees. The
CM loop was not run at slow.

The stability bench at typ (commit 79f87e4, whole loop on transistors with
the merged int1) gave a DC error of 0 FS, an int1 swing share of 46.3 %
(47.1 % on the schematic), a loop delay of 0.507 Ts and 1611 CPU seconds,
against 1271 s for the schematic in the sign-off run of commit 5d6c047.
Another loop run shared the machine. The other loop benches and corners
were not run on the extracted int1.

Before the fingers were joined, the same decks on Magic's netlist gave
188 / 200 / 159 MHz and 64.0 / 66.9 / 60.9 degrees, and a CM phase margin of
56.4 and 55.2 degrees at typ and fast. The wiring capacitance is the same in
both netlists, so the difference comes from the devices alone, and the merged
netlist describes each device as the schematic does, with ng fingers. On
Magic's netlist at typ, the phase margin rose by 4.5 degrees in a hand rerun
without the extracted capacitance of outp and outn, by 2.5 degrees without
that of x1p and x1n, and by 3.2 degrees without that of sp, sn, gp and gn
(layout of commit 8b4e501).

With the resized int1.sp of the noise study, the merged extraction gave
200 / 161 MHz and 66.9 / 65.0 degrees at typ / fast.
