eld_bias: ota1 bias held against temperature and process
========================================================

1 Seen
------

With 20 uA from ibias through a PMOS mirror, ota1's input pair runs in weak
inversion at a fixed current, so its gm falls as the temperature rises and
the int1 loop UGF follows. The ota1 bench on the crossing corners read
136.0 MHz at ss, 1.08 V, 100 C and a phase margin of 58.1 deg at ff, 1.32 V,
0 C, with 129.9 to 139.7 MHz and 56.5 to 60.2 deg over ten mismatch samples
(`signoff sim signoff/crossings/meitrak.toml ota1 --corner ss_hot` and
`--corner ff_cold`, commit 0b6f106, int1 extracted).

2 Design
--------

The int1 reference (ib1) is now the sum of two currents. A constant-gm cell
(xgn1, xgn2 at four times its width, xgr, and the PMOS mirror xgp1 and
xgp2) sets gm = ln(4)/R on xgn1, which runs in weak inversion at the
current density of the int1 pair, so its current rises with temperature.
Half of the cell's current reaches ib1 through xib1. The other part,
12.5 uA, comes from ibias through xib1f. ib1 is about 26 uA at typ.

The cell has a state at zero current. xgks, xgkn and xgkd form its start-up
path. While xgn1 carries less than 5 uA, gmk stays high and xgkd pulls gmp
down, and the pull stops once the cell runs.

Every current of int1 follows ib1, so int1's Miller capacitors were raised
with it to 1.8 pF and its nulling resistors shortened to 2.5 um.

3 What was tried
----------------

Every figure below comes from the ota1 and cmfb benches on the extracted
int1, nominal, with `signoff sim` on the crossing configuration (ss_hot,
ff_cold) and on the sign-off configuration (typ, slow, fast).

The table below lists the three recorded attempts and the kept design.

===========================  ========  ========  ========  ===============
Variant                      ss_hot    ff_cold   slow      cmfb1 at fast
                             UGF       PM        UGF
===========================  ========  ========  ========  ===============
cell alone, 20 uA at typ,    161.0     60.7      (not      (not run)
L = 2 um                     MHz       deg       run)
cell alone, 25 uA at typ,    165.7     65.4      157.0     withheld
1.8 pF, 2.5 um nulling       MHz       deg       MHz
3/4 cell, 1/4 ibias          161.2     63.9      177.4     withheld
                             MHz       deg       MHz
1/2 cell, 1/2 ibias (kept)   156.2     62.4      199.8     48.2 deg
                             MHz       deg       MHz
===========================  ========  ========  ========  ===============

The first cut of the cell, at L = 0.7 um, raised the current at ss, 1.08 V,
100 C by only 9 %. Its current rose 10 % from 1.08 to 1.32 V through the
drain of xgn2, which works against the cell at both crossing corners.
L = 2 um halved that.

The cell alone meets both crossing corners with margin (162.3 MHz and
62.4 deg at worst over ten samples, in a variant with 80 k loads and a
2.6 um nulling resistor), but
then the current at fast is 1.9 times that at typ, and the ota1
common-mode loop at fast shows a phase that climbs through 180 degrees near
5 MHz, so the cmfb bench withholds pm1_deg. The loop through C1 and the
tail conductance described in the failure note on the int1 common-mode loop
grows with the tail current and with the larger C1 of the swing fix.
Loads of 20 k instead of 40 k removed the rising phase but left 42.3 deg.
Loads of 60 k and 80 k, tried for gain, also withheld pm1_deg, at typ too.
At slow the cell alone gives less current (wcs resistors and 0 C), and the
UGF falls to 157.0 MHz.

The first start-up was a 0.5 um by 4 um PMOS that trickled a little of
ibias into gmn. ib1 then settled 307 ns after the ramp at slow, through the
gate of xgn1 and xgn2, and startup_settle read 343.5 ns. The start-up path
above brought it to 154.7 ns.

4 Result
--------

The design kept is a compromise, and the margins asked for at the crossing
corners are not reached (UGF 157.5 MHz, phase margin 62 deg, gain 56 dB).
The figures are in the failure note on the int1 crossing margins. Holding
the whole current to the cell needs the ota1 common-mode loop at fast
mended first.
