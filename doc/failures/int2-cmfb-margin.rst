int2: common-mode loop with a right-half-plane pole
===================================================

1 Seen
------

The cmfb bench at typ, slow and fast (schematic) gave an ota2 common-mode loop
whose phase rose from 0 to 174 to 176 degrees while the magnitude fell, with
crossovers at 38 to 40 MHz, so pm2_deg was withheld and the cmfb2_pm row
failed. Self-biased first-stage loads as in int1 (48u/1u loads, 0.3 pF
bypass, 8u trim) kept the rising phase (235 degrees at typ) and dropped the
ota2 margin to 59.6 degrees and its UGF to 246 MHz at typ.

2 Cause
-------

C2 returns the output common mode to the input gates above
1/(2 pi R C2), about 3 MHz with R = R2 || R_dac2 = 27.5 k. The tail sits about
0.1 V above its saturation voltage (0.03 V at slow), where its output
conductance is about 60 uS, and it turns the gate common mode into
first-stage current. With the loads on cmg that current is integrated on the
0.45 pF Miller capacitor. The resulting positive loop has a gain of about
gds_tail R C2 / (2 Cc), near 3.7, from a few kilohertz up to 3 MHz. The tail
has no headroom for a cascode (0.18 V at slow).

Two further paths were found with the loads self-biased. The tail's
gate-drain capacitance lifts nbr, and nbr also drives the 160 uA sinks, which
then release the outputs. Both paths are positive. A run with the tail gate on
an ideal source at the bias voltage gave a resonant but left-half-plane loop
(63.9 degrees at typ), and a replacement of the tail by an ideal current
source gave 82 degrees. The bypass capacitors on x1 were what cost the ota2
margin and UGF.

The diode that the original loads mirrored at 12:1 also slowed the loop. The
ideal-tail run with the original loads gave only 7.5 degrees at 40 MHz.

3 Fix
-----

The following changes were made in int2. The transistor count goes from 17 to
19, and int1 is untouched.

=======================  ===============================  =====================
Item                     Before                           After
=======================  ===============================  =====================
first-stage loads        24u/1u, gates on cmg             35u/0.5u, gates on lg
load self-bias           none                             2 x 100 k rppd, no cap
CMFB trim                none                             8u/0.5u on cmg, 2:1
tail                     6x reference, 120 uA             7x reference, 140 uA
tail gate                nbr                              nbt, 51 k and 1.35 pF
sink gates               nbr                              ns, 31 k from nbr
tail feedforward         none                             0.73 pF, tail to ns
Miller capacitor         0.45 pF                          0.49 pF
CMFB tail                10 uA                            15 uA
CMFB diodes              2u/1u                            4u/0.5u
=======================  ===============================  =====================

The loads hold the first-stage common mode at their own 1/gm, so the tail
current is no longer integrated on Cc. The tail node drives the sink gates
through the feedforward capacitor, so that the sinks take back the current
that the tail conductance passes through M5. The tail gate is filtered so that
its gate-drain capacitance moves neither the tail nor the sinks. cmo now
drives only the two trim gates. The loads are 0.5 um long because lg is fed
through 50 k without bypass capacitors, and in an intermediate sizing the
shorter loads raised pm2_deg from 53 to 84 degrees at typ. The extra 20 uA in the tail and the
larger Miller capacitor keep the ota2 UGF above 250 MHz at fast with a margin
above 63 degrees.

The feedforward was checked at typ, slow and fast with one value changed at a
time. The table below gives these runs of the cmfb deck (schematic).

=====================================  ===========================
Change                                 pm2_deg (typ / slow / fast)
=====================================  ===========================
feedforward 0.3 pF                     64.4 / 63.5 / 64.9
sink-gate resistor 51 k                67.4 / 68.3 / 66.1
sink-gate resistor 8 k                 66.0 / withheld / 64.5
=====================================  ===========================

Without the tail-gate filter, in an earlier sizing with a weaker CMFB pair,
pm2_deg fell by about 20 degrees to 51 to 55 degrees.

The output common mode is now held less tightly because the first stage is
self-biased. At the operating point of the cmfb bench it is 0.601 V at typ,
0.572 V at slow and 0.636 V at fast (schematic), against 0.603 to 0.608 V
before.

4 Results
---------

The runs below were made with signoff sim and --samples 0 (schematic).

============  ========  ========  ========
Figure        typ       slow      fast
============  ========  ========  ========
pm2_deg       66.9      67.9      65.6
ugf2_mhz      36.5      33.3      35.6
pm1_deg       73.5      74.6      72.8
ota2 gain     60.2 dB   59.2 dB   59.9 dB
ota2 UGF      340 MHz   392 MHz   264 MHz
ota2 PM       65.7      63.4      64.8
ota2 swing    0.66 V    0.57 V    0.71 V
ota2 power    0.588 mW  0.507 mW  0.682 mW
ota1 gain     60.3 dB   59.2 dB   59.9 dB
ota1 UGF      207 MHz   221 MHz   173 MHz
ota1 PM       68.3      70.4      65.6
============  ========  ========  ========

The whole-loop benches were not rerun with this int2.
