.. ==========================================================================
.. int1_layout.rst  First integrator layout datasheet
.. ==========================================================================

int1 first integrator layout
============================

1. Description
--------------

The first integrator (int1, spice/int1.sp) is drawn by scripts/int1_layout.py
in KLayout from the IHP SG13G2 PCells (sg13_lv_nmos, sg13_lv_pmos, rppd and
cap_cmim). The cell is built as two mirror images about one vertical axis.
The left half holds the p side of every pair (xm1p, xrinp, xc1p1 and so on),
and the right half is the same drawing reflected, with the n side in place of
the p side. Every device is placed by its name, and its w, l and ng, the
resistor lengths and the C1 unit size are read from spice/int1.sp when the
script runs. The script stops with an error when a device of the netlist is
not placed, when a placed name is missing from the netlist, or when the two
devices of a pair differ in size or are not each other's mirror in their nets.

`make layout` (part of `make all`) writes build/int1.gds and the extracted
netlist build/int1_pex.spice, and prints the wiring capacitance of the three
differential pairs. `make doc/int1_layout.png` redraws the picture below.

.. image:: int1_layout.png
   :width: 400

The cell measures 236.6 um x 542.9 um (128,458 um2 of bounding box) at commit
44e2a9c. The row layout that it replaced measured 424.4 um x 273.2 um
(115,939 um2).

2. Floorplan
------------

The devices sit in rows, stacked upwards. In each row the left half is placed
from the bus column outwards, and the right half is its reflection. Each row
has a routing channel below it, which takes the sources, drains and lower
resistor ends, and one above it, which takes the gates and upper ends. A net
that leaves a row runs in its channel as a Metal3 track to its own Metal4 bus.
The buses stand at a 1.2 um pitch on both sides of the axis, with the
differential nets nearest to it. A net that has a bus on both sides is joined
across the axis by a Metal5 bridge at a height that both of its buses already
cover, so a bridge never lengthens one bus of a pair.

The rows are listed below from bottom to top, with the devices of the left
half. The right half holds the same devices with n for p.

=====  ========================================================  ============
Row    Devices of the left half                                  Well / tie
=====  ========================================================  ============
1      halves of xm10, xm11                                      NWell vdd
2      halves of xmt, xmb, xm9, xm7, xm8                         ptap
3      xr11, xrb (right half: xr10 and an unused rppd on vss)    substrate
4      xm6p and xm6n, interdigitated, one dummy                  ptap
5      xm6cp and xm6cn, interdigitated, one dummy                ptap
6-9    xm1p, xm1n, xm1n, xm1p, one part a row, one dummy each    ptap
10     xswpp                                                     NWell sp
11     xm4p, xlsp, xmxp                                          NWell vdd
12     xm3p and xm3n, interdigitated, one dummy                  NWell vdd
13     xm5p and xm5n, interdigitated, one dummy                  NWell vdd
14     xrinp and xrdacp halves, two unused rppd on vss           substrate
15     xrzp, xr4p, xlrp, xrlp, xrsp                              substrate
16     xccp, xclp, xcsp                                          -
17-18  C1 units, two a row                                       -
19     two dummy C1 units                                        -
=====  ========================================================  ============

The devices that both halves share (bias and CMFB) are split
into two equal halves, one in each half of the cell. A device with an even
ng keeps its finger width, and one with an odd ng keeps its ng at half the
finger width. LVS joins the halves back into one device. Only the three
rppd of row 3 (xrb, xr10 and xr11) can't be split this way, because a series
chain through the axis has different nets at its two ends. They are placed
unmirrored at the bottom, where none of the checked pairs runs, and an unused
rppd on vss stands opposite xrb.

Every MOS row has a tie strip between its devices and at both ends. A MOS of
more than 30 um of fingers is split into parallel parts with a tie between
them, which keeps every P+ Activ within the 20 um latch-up distance. rppd
segments are at most 40.5 um long and are joined head to head. The reset
switch PMOS devices keep their own n-wells, tied to sp and to sn.

3. Matching structures
----------------------

Because the right half is the reflection of the left with every p net
exchanged for its n net, a pair that straddles the axis is a mirror image
of itself only in patterns such as ABAB, and a column pattern ABBA needs
BAAB beside it. The matched groups are listed below.

===============  ======================================================  ==============
Group            Structure                                               Dummies
===============  ======================================================  ==============
xm1p, xm1n       4 parts a side, ABBA upwards on the left, BAAB on       1 a part, vss
                 the right, common centroid
xm3, xm5         half of each device a side, ABAB across the axis        1 a side, vdd
xm6, xm6c        half of each device a side, ABAB across the axis        1 a side, vss
R_in, R_dac1     halves of one side in the order A B B A                 2 a side, vss
C1               8 units, ABAB over BABA across the axis                 1 row of 4, vss
===============  ======================================================  ==============

For R_in and R_dac1, A stands for xrinp (xrinn on the right) and B for
xrdacp (xrdacn). In the C1 array, A is the sp side (top plate sp, bottom
plate outn) and B the sn side. Each unit has a Metal5 tab from its bottom
plate and a TopMetal1 tab from its top plate into the channels of its row.
The dummy units have both plates on vss, and LVS drops them as shorted
devices, as it does the MOS dummies with gate, source and drain on their
rail.

The bus column lies between the two columns of the quad, so the parts of
the input pair are about 95 um apart across the axis. The quad is still a
common centroid in both directions, and a linear gradient cancels.

4. Pair capacitance
-------------------

scripts/pair_caps.py reads build/int1_pex.spice and sums every capacitor
that touches a net. The difference is taken over the smaller of the two
values. The table gives the figures of `make layout` at commit 44e2a9c,
extracted layout, against those of the row layout.

=========  ==============  ==============  ==============
Pair       Mirrored (fF)   Difference      Row layout (fF)
=========  ==============  ==============  ==============
sp / sn    113.0 / 113.0   0.00 %          138.6 / 141.6
x1p / x1n  145.4 / 145.6   0.11 %          133.5 / 141.4
outp/outn  272.1 / 272.1   0.00 %          207.4 / 220.9
=========  ==============  ==============  ==============

gp/gn (45.8 fF), zp/zn (20.3 fF), s4p/s4n (18.8 fF) and lrp/lrn (20.7 fF)
agree within 0.01 fF. s6p and s6n read 45.06 and 45.05 fF. The outputs carry
51 to 65 fF more than in the row layout. Their buses run most of the height
of the cell, from the cascodes in row 5 to the C1 units in rows 17 and 18.
x1p and x1n, which now also reach the cross-coupled pair in row 11, differ
by 0.2 fF.

The same figures were checked with a copy of the netlist in which the C1
units had 1.4 times their area (37.3 um), the input resistors were 45.2 um
long, xm1 was 150u with 30 fingers, xm5 176u with 44, xm6 and xm6c 108u with
27 and xmt 84u with 21. That layout measured 134,930 um2 and passed DRC and
LVS against its netlist, and the pairs agreed within 0.25 %.

5. Verification
---------------

The configuration signoff/int1.toml checks the layout. The run below is
`signoff run signoff/int1.toml` in `.ci/run` of commit cc2aa63. It ended in
SIGNOFF PASS.

==============  =========================================================
Check           Result
==============  =========================================================
drc             no violation (kit KLayout deck, density and antenna off)
lvs             56 devices and 17 ports match (Magic and netgen)
pex             1749 fF of wiring
spec            noise 24.79 / 24.65 / 27.06 uVrms at typ / slow / fast
faults          int1_layout_cross caught by lvs
==============  =========================================================

The noise row uses benches/int1_noise.sp. It holds the extracted int1 alone,
loaded by the int2 input resistors (2 x 21 k a side) to a node at vcm, and
integrates the input-referred noise from 100 Hz to 500 kHz. The planted
fault tests/faults/int1_layout_cross.patch wires the drain of the top xm1p
part of the quad to x1n. The mirror half repeats it on the matching xm1n
part, and only the GDS is rebuilt before LVS.

6. Extracted netlist
--------------------

Magic extracts every gate finger as a device of its own, 426 in all.
`make layout` therefore extracts int1 with `signoff extract` and joins the
fingers that share their nets, width and length into one device with ng
fingers (scripts/merge_fingers.py). Drain and source areas and perimeters are
summed per net, every capacitor is kept, and devices with all four terminals
on one net (the dummies) are left out. The result has 25 MOS devices like the
schematic, and both configurations simulate it (`extracted`). A shared device
split into halves of odd ng comes out with twice its ng at half the finger
width, and the same total width.

The rppd bodies come out of the extraction as nodes with capacitors alone,
held only by 1e15 ohm, so the models configuration sets rshunt = 1e12 ohm.

7. Extracted performance
------------------------

The ota1 bench was run with `signoff sim signoff/crossings/meitrak.toml ota1
--corner CORNER --samples 10` at commit 44e2a9c, where int1 is the merged extracted
netlist and the other blocks are schematics. The table gives the nominal
figure and the worst of the ten samples.

=======================  ==============  ==============  ==============  =======
Figure                   typ             slow            fast            Limit
=======================  ==============  ==============  ==============  =======
ota1 gain (dB)           61.52 / 61.41   60.54 / 60.41   60.62 / 60.53   55 min
ota1 UGF (MHz)           238.8 / 229.0   208.7 / 197.8   240.4 / 234.1   150 min
ota1 phase margin (deg)  71.9 / 70.5     76.4 / 74.7     69.6 / 69.0     60 min
=======================  ==============  ==============  ==============  =======

The crossing corners are in the crossing table and in the failure note on
the ota1 gain at low supply and high temperature. The loop benches run on
this layout in the sign-off (README).
