int1: ota1 margins at the crossing corners
==========================================

1 Seen
------

ota1 ran from 20 uA fixed over temperature, and its int1 loop UGF spanned
136 to 278 MHz over the crossing corners. At ss, 1.08 V, 100 C the UGF was
136.0 MHz (129.9 to 139.7 MHz over ten mismatch samples) against 150 MHz,
and at ff, 1.32 V, 0 C the phase margin was 58.1 deg (56.5 to 60.2 deg)
against 60 deg (commit 0b6f106, extracted int1).

2 Change
--------

ib1 now comes half from a constant-gm cell in eld_bias and half from ibias,
as the failure note on the constant-gm bias describes. It is about 26 uA at
typ. int1 follows with a 1.8 pF Miller capacitor (was 1.44 pF) and a
2.5 um nulling resistor (was 3 um). C1 is 8.4 pF and R2 2 x 15 k for the
int1 swing (failure note on the int1 swing at fast).

3 Results
---------

The table below gives the ota1 bench on the extracted int1 at commit
50d4b27, nominal and as the worst of ten mismatch samples (seeds 1 to 10).
The corners typ, slow and fast come from
`signoff sim signoff/meitrak.toml ota1 --corner C --samples 10 -j 1`, the
others from the same command on signoff/crossings/meitrak.toml. psrr_db is
the differential int1 output over an AC source on int1's vdd at 100 kHz,
loop closed, so a more negative figure is better.

==========  ============  ============  ============  ============
Corner      gain (dB)     UGF (MHz)     PM (deg)      psrr_db
            nominal /     nominal /     nominal /     nominal /
            worst         worst         worst         worst
==========  ============  ============  ============  ============
typ         59.60 / 59.58 229.2 / 226.4 70.9 / 70.1   -60.9 / -45.1
slow        58.51 / 58.49 199.8 / 196.6 75.7 / 74.7   -61.7 / -45.5
fast        58.86 / 58.77 229.3 / 226.9 68.6 / 68.2   -60.0 / -44.2
ss_hot      55.61 / 55.58 156.2 / 154.4 75.9 / 75.8   -60.7 / -43.0
ff_cold     62.05 / 62.04 302.1 / 298.2 62.4 / 61.1   -61.1 / -47.1
ff_hot_low  55.73 / 55.68 194.3 / 192.2 73.6 / 73.2   -60.7 / -43.5
ff_wcs      58.62 / 58.43 231.0 / 228.5 71.9 / 70.7   -61.8 / -47.6
ss_bcs      57.98 / 57.96 200.6 / 198.2 69.2 / 68.9   -59.9 / -42.2
==========  ============  ============  ============  ============

Every ota1 row now holds at every corner, nominal and over the samples. The
margins asked for are not reached at three places: the UGF at ss, 1.08 V,
100 C (154.4 MHz against 157.5), the phase margin at ff, 1.32 V, 0 C
(61.1 deg against 62) and the gain at ss, 1.08 V, 100 C and ff, 1.08 V,
100 C (55.58 and 55.68 dB against 56). The gain at 1.08 V and 100 C is
limited by the 30 k R2 load and by the 40 k first-stage loads, which the
ota1 common-mode loop needs at typ and fast.

The table below gives the other block benches of int1 and int2 at the
crossing corners, nominal, with the same commit.

===========  ========  ========  ========  ========  ========  ========
Corner       ota2      ota2      cmfb1     cmfb2     noise     settle /
             gain/UGF  PM (deg)  PM (deg)  PM (deg)  (uVrms)   hold
===========  ========  ========  ========  ========  ========  ========
ss_hot       57.51 dB  72.8      54.6      57.7      28.85     180.1 ns
             95.7 MHz                                          3.35 mV
ff_cold      65.48 dB  67.0      54.9      52.1      22.59     150.3 ns
             196.4 MHz                                         0.28 mV
ff_hot_low   57.88 dB  72.4      54.0      57.3      27.83     162.3 ns
             108.8 MHz                                         -0.84 mV
ff_wcs       62.73 dB  75.3      52.7      60.2      28.21     186.6 ns
             133.6 MHz                                         -0.75 mV
ss_bcs       60.40 dB  69.4      51.3      48.8      23.13     157.7 ns
             135.8 MHz                                         11.41 mV
===========  ========  ========  ========  ========  ========  ========

4 Reset hold
------------

With the larger ota1 current the startup bench read a reset hold of
10.50 mV at slow and 11.41 mV at ss, 1.08 V, 0 C with bcs passives, against
10 mV (8.95 and 8.90 mV before). The reset switch PMOS (xswpp, xswnp) is
now 168u wide instead of 144u, which brought the hold to 8.85 mV at slow and
9.59 mV at ss, 1.08 V, 0 C, bcs (commit 00ed4d0, `signoff sim` startup
bench). Its larger junctions cost little: the ota1 bench at commit 00ed4d0
read 155.6 MHz at ss, 1.08 V, 100 C and 62.38 deg at ff, 1.32 V, 0 C,
nominal, against 156.2 MHz and 62.40 deg above. Over ten samples at that
commit the worst figures were 55.58 dB and 153.9 MHz at ss, 1.08 V, 100 C
and 61.04 deg at ff, 1.32 V, 0 C. The startup bench read 1.11 and -1.24 mV
of hold and 162.3 and 149.3 ns of settling at typ and fast.
