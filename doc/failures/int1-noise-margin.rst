int1: noise margin held by ota1 flicker noise
=============================================

1 Seen
------

The noise bench read 32.8, 31.7 and 37.7 uVrms at typ, slow and fast
(signoff sim, schematic, --samples 0, commit abf772e with eld_comp and
eld_bias in the bench). At fast this is 5.7 % under the 40 uVrms limit, while
the extracted int1 must keep 15 % (34 uVrms or less). The bench's new ranking
of contributors gave the groups below.

==================================  ======  ======  ======
Group (uVrms, input-referred)       typ     slow    fast
==================================  ======  ======  ======
R_in and R_dac1, four rppd          18.4    18.4    19.6
input pair, 64u/0.7u                18.4    18.3    20.3
CMFB trim xm4p, xm4n, 12u/0.5u      14.9    12.5    20.2
first-stage loads, 80u/1u           13.0    13.0    14.5
==================================  ======  ======  ======

2 Cause
-------

Flicker noise made 84 to 96 % of the noise power of each of these devices
at typ. The CMFB trim devices feed their drain noise straight into x1p and
x1n, and with 6 um2 of gate each they were as loud as the input pair at fast.
ota1 referred about 32 uVrms to the input at fast, against 13 uVrms in the
budget of architecture, Section 6.1.

3 Fix
-----

The input pair was widened to 128u/0.7u (twice the gate area), the loads
were made 120u/1.5u (the same W/L on 2.25 times the area), and each trim
device got a 3 kOhm rppd in its source, with 4.5 kOhm under the CMFB diodes
xm10 and xm11 so that the 1.5:1 mirror keeps its ratio. The wider pair cost
phase margin, which the Miller capacitors of 1.44 pF restore
(int1-noise-pair-margin.rst). A 5 kOhm source resistor was tried first and
left too little drain voltage at fast (int1-noise-trim-headroom.rst).

4 Results
---------

The table gives the benches after the fix (signoff sim, schematic,
--samples 0, commit 45e5881).

=====================  ======  ======  ======  ===========
Figure                 typ     slow    fast    Limit
=====================  ======  ======  ======  ===========
noise (uVrms)          24.5    24.4    26.9    40 max
ota1 gain (dB)         59.7    58.7    59.2    55 min
ota1 loop UGF (MHz)    228     235     185     150 min
ota1 loop PM (deg)     69.2    70.1    68.4    60 min
int1 CM loop PM (deg)  60.0    62.2    58.4    45 min
int1 power (mW)        0.90    0.73    1.10
=====================  ======  ======  ======  ===========

Ten mismatch samples of the ota1 bench at typ gave 59.63 to 59.77 dB, 218 to
239 MHz and 68.2 to 69.9 degrees. The sine bench at typ gave 1.858 mW and a
SINAD of 55.8 dB.

The stability bench put int1 at 47.15, 49.77 and 76.96 % of its linear
swing at typ, slow and fast, against 64.71 % at fast with the previous sizes
on the same tree. The row (80 %) still holds, but with little margin at
fast. The linear swing itself is unchanged (+-0.641 V at fast), and the int1
peaks come from a few clocks after runs of four zeros in the bitstream
(0.49 V at clock 209). A run at fast with the input moved from 0.25 to
0.251 FS (a scratch copy of the bench) gave 76.34 %, so the larger peaks are
not one unlucky bit pattern. Their cause in the new ota1 has not been found. The stretch row (25 uVrms) is met at typ
and slow and missed at fast by 1.9 uVrms, where the four resistors alone
give 19.6 uVrms. The extracted int1 has not been simulated.
