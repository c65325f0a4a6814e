eld_comp: block bench judged each side alone
============================================

Seen
----

At commit 0b6f106 the compensation block testbench read a worst charge
error of 9.52 % at fast and 12.15 % at ff, 1.08 V, 100 C
(`signoff sim` of comp_block, schematic). The whole-loop comp bench read
3.33 % at fast in the sign-off run of commit e73995a and 4.33 % at the
crossing corner. The large block errors were all at 0.1 Ts and came in
pairs of opposite sign, one on each side of the same transition.

=====================  ==========  ==========  ==========  ==========
Corner                 up, p       up, n       dn, p       dn, n
=====================  ==========  ==========  ==========  ==========
fast                   -0.77 %     +9.37 %     +9.52 %     -0.35 %
ff, 1.08 V, 100 C      -7.23 %     +11.97 %    +12.15 %    -7.21 %
=====================  ==========  ==========  ==========  ==========

Cause
-----

The block bench judged the charge into each int2 summing node on its own.
Both Cc nodes take the same charge at the RST3 release, which the block
bench places on the first edge of up or dn, and both summing nodes take
the same spike when the MD switches close. The fast run showed ccp and ccn
moving up together by about 14 mV within 0.3 ns of the RST3 release.
That common charge adds to one side and takes from the other, but int2 is
fully differential and its CMFB removes it, and the loop comp bench
measures half the difference of the two Rc currents. The window of the
block bench also opens in the middle of the MD edge, so the split of the
spike depended on the time grid. Taken from 601.0 ns instead of
601.5625 ns, the up transition at fast read -10.6 % and +19.3 % on its two
sides, while their mean stayed at +4.35 %.

Fix
---

comp_block now judges each case on half the difference of the two sides
(ed0 to ed5), as the loop does, and prints the sides beside it. The
charge gain of the loop model already summed both sides, and its printed
ratios are now the differential ones too. The transient got its maximum
step (50 ps), Gear and trtol=30. A 10 ps step moved the side errors by
0.6 points at fast.

With the same circuits (commit 57cefb9, schematic) the block read 2.48 %
at typ, 2.12 % at slow, 4.98 % at fast and 3.16 % at ff, 1.08 V, 100 C,
within 2 points of the loop at each of them. What is left is a charge of
about 0.6 fC per transition, 4.8 % at 0.1 Ts and 0.15 % at 0.5 Ts at
fast, which the trim in the failure note on the mirror area deals with.
