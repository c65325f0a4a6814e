int1: ota1 gain at low supply and high temperature
==================================================

1 Seen
------

The ota1 bench read its gain at 1 kHz, where int2 has no loop around it
and its summing nodes follow int1's output, so R2 hardly loaded ota1.
With 100 k across each C2, which holds those nodes as the modulator loop
does in the band, the bench read 53.18 dB at ss, 1.08 V, 100 C and
53.56 dB with wcs passives there, and 53.56 and 53.18 dB at ff, 1.08 V,
100 C with typical and bcs passives, against 55 dB (commit afc5228,
int1 extracted, nominal). The UGF at ss, 1.08 V, 100 C with wcs passives
was 152.4 MHz nominal, 1.6 % above its limit before mismatch.

2 Cause
-------

At 100 C the input pair runs at a gm/gds of about 17 and carries 80 % of
the first stage's differential conductance, so the first stage gives about
22 dB there. A longer pair does not help: at 1 um instead of 0.7 um its gds
fell by 8 % while its gate capacitance doubled. The second stage is loaded
by R2 and by xm5's own conductance, which together set about 30 dB.

3 Attempts
----------

All on the extracted int1 with the bench above, nominal:

- Input pair 184u/1u: gain +0.7 dB, UGF -13 %, phase margin -8 deg.
- Second stage 256u/0.8u: gain +1.1 dB, phase margin at ff, 1.32 V, 0 C
  from 62 to 44 deg. x1's capacitance forms a pole with the nulling
  resistor close to the UGF.
- More room for the sink cascodes (xrb 40u): no change of gain.
- Sinks 120u: the CMFB trim ran out of range and slow did not settle.
- ib1 three quarters or wholly from the constant-gm cell: the UGF spread
  over corners stayed near 1.8, and the ota1 common-mode loop bench
  withheld its margin at fast.

4 Fix
-----

A cross-coupled PMOS pair (xmxp, xmxn, 2.7u/0.5u) on x1 cancels 35 to
49 % of the first stage's differential conductance over the corners, and
the loads are narrowed by its width (xm3 112u) so that the CMFB trim keeps
its range. The second stage is 144u/0.45u, which takes 0.1 pF off x1, and
the nulling resistor is 2u x 5.2u (0.71 k), wide because the UGF follows
it nearly one to one, and at 1u wide its mismatch widened the spread over
samples (sigma 14.2 against 11.0 MHz at ff, 1.32 V, 0 C). xr4 is 4.5 k and the CMFB feedforward capacitors 9 um, which
keep the common-mode margin and the reset hold at slow.

5 Results
---------

The table below gives the ota1 bench after the fix (int1 drawn and
extracted, `signoff sim` with ten mismatch samples, seeds 1 to 10),
nominal and as the worst sample.

================  ===============  ===============  ===============
Corner            gain (dB)        UGF (MHz)        PM (deg)
================  ===============  ===============  ===============
typ               61.52 / 61.41    238.8 / 229.0    71.9 / 70.5
slow              60.54 / 60.41    208.7 / 197.8    76.4 / 74.7
fast              60.62 / 60.53    240.4 / 234.1    69.6 / 69.0
ss_hot            56.39 / 56.31    162.7 / 158.2    76.6 / 76.5
ss_hot_wcs        56.88 / 56.80    158.8 / 153.8    80.8 / 80.5
ff_cold           65.25 / 65.10    315.3 / 302.2    63.6 / 61.2
ff_hot_low        56.67 / 56.56    203.7 / 197.5    74.5 / 73.9
ff_hot_low_bcs    56.14 / 56.02    207.1 / 201.8    70.6 / 70.4
ff_wcs            61.51 / 61.40    248.8 / 240.5    72.1 / 70.2
ss_bcs            59.32 / 59.19    207.1 / 199.2    69.8 / 69.5
================  ===============  ===============  ===============

Every ota1 row holds at every corner and crossing over the samples. The
phase margin at ff, 1.32 V, 0 C is 63.6 deg nominal and 61.2 deg at the
worst sample, against 62.1 and 59.8 deg before. The margins of the
architecture (5 % of UGF and 2 deg at every crossing) are still missed by
the UGF at ss, 1.08 V, 100 C with wcs passives (153.8 MHz against 157.5)
and the phase margin at ff, 1.32 V, 0 C (61.2 against 62). A nulling
resistor of 5.4 um gave 160.3 MHz and 58.8 deg, and 5.1 um 150.7 MHz and
62.4 deg, at those two worst samples.
