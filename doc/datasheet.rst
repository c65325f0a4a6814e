.. ==========================================================================
.. datasheet.rst  Meitrak modulator datasheet
.. ==========================================================================

Meitrak second-order CT sigma-delta modulator
=============================================

1. Description
--------------

Meitrak digitizes a differential voltage of up to 0.5 V peak in a 500 kHz
band. It samples at fs = 64 MHz (Ts = 15.625 ns), so the oversampling ratio
is 64, and delivers a 1-bit stream on dout with clk0 beside it for the
decimator. The loop is a cascade of two fully differential active-RC
integrators with distributed 1-bit NRZ feedback. Each integrator runs on a
two-stage Miller OTA with continuous resistive-sense common-mode feedback.
A StrongARM comparator with a set-reset latch quantizes the second
integrator on the rising edge of clk0.

The excess loop delay tau_d is set by a clock path, not by the comparator.
A pin-selected delay line delays clk0 to clkd, and a retiming flip-flop
clocked by clkd launches dout into both DACs, so tau_d is held near 0.5 Ts
and does not move with the input. The control logic measures tau_d in every
period. A current of 2 I_DAC2 is steered into Cc from the clk0 edge until
the DAC2 switches turn, and the charge is then dumped through Rc into the
virtual ground of the second integrator. Every transition of the bit thus
receives the DAC2 charge that the delay withheld (2 I_DAC2 tau_d, with the
sign of the new bit). The technique follows the paper on ELD tracking
compensation for active-RC CT sigma-delta modulators (Sections II and III).

2. Ports
--------

The top cell sdm has the ports below.

============  =========  ==================================================
Port          Direction  Function
============  =========  ==================================================
vdd, vss      supply     1.08 to 1.32 V
inp, inn      in         input around vcm, 0.5 V differential full scale
vrefp, vrefn  in         DAC reference, 0.85 V and 0.35 V
vcm           in         0.60 V, common-mode target and Cc reset level
ibias         in         20 uA bias current into the IP
clk           in         128 MHz, 50 % duty
rst_n         in         reset, low active, asserted asynchronously and
                         released on a clk edge
dsel[4:0]     in         loop-delay setting
dout          out        bitstream, launched by clkd
clk0          out        64 MHz sampling clock
============  =========  ==================================================

The benches verify dout and clk0 with the estimated wire loads inside sdm
alone, 6 fF on dout and 10 fF on clk0, which every whole-loop bench
carries and with which the compensation charge row is met (Section 5). A
larger load on either pin moves the compensation charge away from
2 I_DAC2 tau_d, so any further load, the decimator included, must be
driven through a buffer placed at the IP.

3. Operation
------------

3.1 Loop coefficients
~~~~~~~~~~~~~~~~~~~~~

The first integrator has R_in = R_dac1 = 10 kOhm and C1 = 8.4 pF, the second
R2 = 30 kOhm, R_dac2 = 80 kOhm and C2 = 2 pF. The ratio of the DAC2 path to
the double-integration path is k2/k1 = R_dac1 C1 R2 / (R_dac2 Ts) = 2.0. The
zero-delay value is 1.5. The compensation restores every DAC2 transition,
but the DAC1 error is left, and it lowers the effective k2 by about
k1 tau_d, so k2/k1 is raised by 0.5.

k2/k1 depends on the product C1 R2 alone. C1 is 1.4 times and R2 1.4 times
below the values that the loop needs on their own (6 pF and 42 kOhm), which
keeps the coefficients and the noise and scales the int1 state down by 1.4,
so that int1 stays well inside the linear range of ota1 at fast, where that
range is smallest against the loop's R C of 0.82.

3.2 Clock and reset signals
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench supplies clk at 2 fs. The control logic divides it to clk0 and
decodes RST2 (clk and clk0 both low, 0.75 Ts to Ts) from the two. Running
clk at twice the sample rate gives the quarter-period reset phases without
a second clock input, so the IP takes one clock pin.

The table below lists the signals of one period, with t from the clk0 edge.

========  ======================================  =========================
Signal    Asserted                                Released
========  ======================================  =========================
up / dn   0, when y_old is 0 / 1                  DAC2 edge, or RST2
md        DAC2 edge                               next clk0 edge
RST2      0.75 Ts                                 Ts
rst3      0.75 Ts, only where md stayed off       Ts
========  ======================================  =========================

3.3 Change of clock rate
~~~~~~~~~~~~~~~~~~~~~~~~

The design of the paper on ELD tracking compensation samples at 250 MS/s
for a 2 MHz band at OSR 64 in a 65 nm process. Meitrak keeps the OSR and
the technique and samples at 64 MS/s for a 500 kHz band, for four reasons.

- The telemetry of the power manager needs 500 kHz. A faster clock would
  widen a band that is not used and raise the power of every block.
- An active-RC integrator needs a loop UGF of a few times fs. ota1 reaches
  209 to 240 MHz as loaded at about 1 mA (Section 4), and 250 MS/s would need
  about four times that from the sg13_lv devices at 1.2 V.
- The window is made of kit flip-flops and gates, whose delays are 0.2 to
  0.6 ns at the slow corner. At Ts = 4 ns the shortest setting of 0.1 Ts
  would be 0.4 ns, less than the comparator decision and the retiming
  flip-flop together, and the 60 ps allowed for T2 - T1 would be 1.5 % of
  the period. At 15.625 ns 0.1 Ts is 1.56 ns.
- The dump must be nearly complete by the next clk0 edge. N = (Ts -
  tau_d)/tau of 4 at tau_d = 0.5 Ts allows tau up to 1.95 ns at 64 MS/s,
  against 0.5 ns at 250 MS/s, which the int2 virtual ground of about
  0.3 kOhm in series with Rc and the MD switch would not reach with a Cc
  large enough to swamp its movement (Section 3.5).

3.4 Reset and start-up
~~~~~~~~~~~~~~~~~~~~~~

vrefp, vrefn, vcm and ibias come up with vdd, as an on-chip reference would.
While rst_n is low, the control logic holds clk0 and dout low and clears the
window flip-flops, md is asserted and rst3 stays open, and a PMOS switch
across each integrating capacitor holds both integrators at zero. Each
switch has its well on its summing node, which removes the body effect at
0.6 V. The C1 switch carries the DAC1 and input current of about 31 uA
into each int1 summing node, so it is 168 um wide. The switches have no
NMOS half. One that conducts near ground would let the summing nodes,
which are the OTA inputs, follow the outputs down to where the input pairs
are off, a second reset state that a slow supply ramp reaches. A PMOS
switch opens there, and the input and DAC resistors lift the summing nodes
until the pairs conduct. The bias, the replica amplifier and
both common-mode loops must settle before rst_n is released, which the
benches do 200 ns after the supply ramp. eld_ctrl takes the release on the next clk
edge (rst_sync_n), which also opens the integrator switches, and clk0 rises
one clk period later, so the first period is never short. Conversion starts
from the zero state of both integrators.

While rst_n is low, a PMOS switch in each OTA also ties the load gates (lg)
to both sides of the first stage, because the supply ramp leaves lg high and
its own resistors would bring it down only in about 400 ns. In ota1 the
switch has 3 k in series, which keeps enough first-stage gain for the hold
across C1.

The supply may rise at any rate. The startup bench ramps vdd, the
references, vcm and ibias from zero in 20 ns with rst_n held low and
+0.25 FS at the input. settle_ns is the last time after the ramp at which
any bias node, common-mode output or integrator output is more than 5 mV
from its final value, and hold_mv is the differential output held by the
switches. The startup_ramp bench ramps the same sources and the input in
1 us and in 10 us and reads both integrators 200 ns after the ramp, and
the reset_state bench starts with both integrators and their summing
nodes at 50 mV and the supplies up. The common modes are given less vcm.
The table below gives the sign-off run of commit cc2aa63 (int1 drawn and
extracted), where every figure is a project row.

=====================================  ======  ======  ======  ==========
Figure                                 typ     slow    fast    Target
=====================================  ======  ======  ======  ==========
settle_ns, 20 ns ramp                  163.1   197.7   180.1   200 max
hold_mv, int1, 20 ns ramp              1.42    8.42    -0.85   +-10
int1 common mode, 1 us ramp (mV)       -11.4   -34.8   35.8    +-150
int2 common mode, 1 us ramp (mV)       19.6    -7.9    69.9    +-150
hold_mv, int1, 1 us ramp               1.42    8.42    -0.85   +-10
int1 common mode, 10 us ramp (mV)      -11.4   -34.8   35.8    +-150
int2 common mode, 10 us ramp (mV)      19.6    -8.0    69.9    +-150
hold_mv, int1, 10 us ramp              1.42    8.42    -0.85   +-10
int1 common mode from near ground      -11.4   -34.8   35.8    +-150
int2 common mode from near ground      19.6    -8.0    69.9    +-150
=====================================  ======  ======  ======  ==========

Each integrator reaches the same reset state from every start. The
startup_loop bench runs the whole loop at typ after a 1 us ramp with the
input rising with vcm, releases rst_n 200 ns after the ramp and reads the
weighted mean of 32 clocks after 16 settling clocks. In the same run it
read the +0.25 FS input with no error, and int1's output common mode was
4.3 mV below vcm at the first clk0 edge.

At slow the nb node of the replica mirrors is the last to settle. The
constant-gm cell of the ota1 bias (Section 4) has a state at zero current,
and its start-up path pulls it out of that state within the ramp.

At typ and fast the int2 outputs are the last to enter the band, because
the int2 bias charges its large tail and sink gates from the 20 uA
reference. The seven crossing corners are in doc/crossings.rst.

The faults met on the way (the reset switch load on ota1, the slow replica
and int1 load gates, the common mode of int2 in reset and the load gates of
the resized OTAs, and the second reset state after a slow ramp) have
their notes in doc/failures.

3.5 Choice of Cc and Rc
~~~~~~~~~~~~~~~~~~~~~~~

The virtual ground of int2 looks like 1/(2 pi GBW2 C2), about 0.3 kOhm, and
moves by a few millivolts at each transition. The voltage stored on Cc must
be far larger, so Cc = 0.2 pF (0.1 C2) is charged by a current of 2 I_DAC2
= 6.25 uA to about 0.24 V at tau_d = 0.5 Ts. The sources run all the time
and are steered between Cc and vcm, because a switched source would inject
its drain charge into Cc. Rc = 1.56 kOhm in series with the MD switch sets
tau = Cc (Rc + R_on + Z_vg). The paper's settling measure
N = (Ts - tau_d) / tau must stay at 4 or more. The specification allows
tau up to 1.95 ns at tau_d = 0.5 Ts.

tau_d ends where the DAC2 output crosses, so the window must end there too.
The DAC2 switch gates are driven by their own buffer, and the window stop
flip-flops are clocked by a copy of that buffer with the same load, through
one delay cell each. The copy follows the DAC2 gate edge over the corners,
and the delay cell makes up the time by which the DAC2 output crosses
after its gates and the open path is slower than the close path. The
sources and sinks of eld_comp are 1.3 % wider than their copies in
eld_bias, which trims the remaining ratio error of the charge.

The replica amplifier forces vrefp - vcm across one 40 kOhm unit of
R_dac2 through a PMOS copy of the sources, so the gates of the large
mirrors on nb stay outside its loop. The sources are 16u/4u and the sinks
3u/12u, sized for a ratio error of 1 % or less a current (about 0.7 to
0.8 % at typ over 30 samples), and the replica pair is 4u/8u.

3.6 Noise budget
~~~~~~~~~~~~~~~~

The input-referred noise is integrated from 100 Hz to 500 kHz. The four
10 kOhm resistors of int1 contribute 18 to 20 uVrms over the corners, and
ota1 is doubled by the noise gain 1 + R_in/R_dac1. The second integrator,
the comparator and the kT/C of Cc are divided by the gain of int1 in the
band. The target is 25 uVrms (the stretch row) against 40 uVrms in the
specification, and the extracted int1 must stay at 34 uVrms or less, which
keeps 15 % of margin.

The noise bench writes the integrated noise of every device and ranks the
devices by their share of the input-referred noise power. The share is taken
at the input because the output of int1 weights every source by 1/f^2, so
an output share would overstate the flicker sources. The table below groups
the devices as the bench reported them (schematic with estimated wire loads,
commit 45e5881, int2 loaded by eld_comp).

===================================  ======  ======  ======
Contributor (uVrms, input-referred)  typ     slow    fast
===================================  ======  ======  ======
R_in and R_dac1, four rppd           18.5    18.4    19.6
input pair xm1p, xm1n                12.7    12.7    13.8
first-stage loads xm3p, xm3n         7.9     7.9     8.9
CMFB trim xm4p, xm4n                 5.8     5.0     7.8
second stage xm5p, xm5n              1.4     1.4     1.7
all other devices                    1.8     1.7     2.2
total                                24.5    24.4    26.9
===================================  ======  ======  ======

Flicker noise makes most of the ota1 share, so the input pair (128u/0.7u)
and the loads (112u/1.5u) are sized by gate area, and the CMFB trim devices
have 4.5 kOhm of source resistance. Before this sizing the same bench read
32.8, 31.7 and 37.7 uVrms, with the trim devices alone at 20.2 uVrms at
fast. The five largest single contributors at every corner are now the four
resistors and one input device, each with 13.2 to 14.3 % of the power. The
devices of int2, the comparator and eld_comp add less than 0.1 uVrms at the
int1 output, where the bench takes its figure. The switched kT/C of Cc does
not appear in .noise and must be added by the model. In the sign-off run of
commit cc2aa63, on the drawn and extracted int1, the noise row read 24.8,
24.6 and 27.0 uVrms at typ, slow and fast.

4. Block characteristics
------------------------

The figures in this section come from the block benches of the sign-off
run of commit cc2aa63, with int1 drawn and extracted (capacitance only) and
the other blocks as schematics with estimated wire loads. The loop gains
and margins are taken by Tian's method with the loop opened at the split
ports of each integrator and every load in place, the int2 summing nodes
loaded by eld_comp with md asserted.

=========================  ======  ======  ======  ===========
Figure                     typ     slow    fast    Limit
=========================  ======  ======  ======  ===========
ota1 DC gain (dB)          61.5    60.5    60.6    55 min
int1 loop UGF (MHz)        239     209     240     150 min
int1 loop PM (deg)         71.9    76.4    69.6    60 min
int1 CM loop PM (deg)      58.8    62.1    54.0    45 min
int1 supply rejection      -117.5  -118.7  -115.8
at 100 kHz (dB)
ota2 DC gain (dB)          62.2    61.0    61.7
int2 loop UGF (MHz)        145     158     121
int2 loop PM (deg)         71.9    74.0    68.1    60 min
int2 CM loop PM (deg)      53.8    56.3    54.6    45 min
replica loop PM (deg)      60.2    65.6    66.6    60 min
noise, 100 Hz-500 kHz      24.8    24.6    27.0    40 max
(uVrms, input-referred)
int1 power (mW)            1.17    0.84    1.74
=========================  ======  ======  ======  ===========

ota1's DC gain is read at 1 kHz with 100 kOhm across each C2 of the
bench, which holds the int2 summing nodes as the modulator loop does in
the band, so that R2 loads ota1 as it does in the loop. A cross-coupled
PMOS pair on the first-stage outputs cancels 35 to 49 % of their
differential conductance, most of which is the input pair's own at 100 C,
so that the gain holds at 1.08 V and 100 C (56.02 dB at the worst sample
of the crossing table, ff, 1.08 V, 100 C with bcs passives).

ota1's reference current (ib1, about 26 uA at typ) is half from a
constant-gm cell in eld_bias and half fixed from ibias. The cell sets
gm = ln(4)/R on a device at the current density of the ota1 pair, against
an rppd resistor, so the pair's gm, and with it the int1 loop UGF, no
longer falls with temperature as with a fixed current. The cell alone
would hold the UGF still better, but it raises the current at fast so far
that the ota1 common-mode loop loses its margin (failure note on the
constant-gm bias). The supply rejection is the differential int1 output
over an AC source on int1's supply, with the loop closed. Nominal, the
mirrored layout leaves only mismatch to convert the supply into a
differential signal. Ten mismatch samples of the ota1 bench at typ gave
61.41 to 61.63 dB of gain, a UGF of 229 to 253 MHz, a phase margin of 70.5
to 72.9 degrees and a supply rejection of -44.6 to -69.3 dB.
ota2's input offset is 0.39 mV (one sigma, ten samples of the ota2
bench at typ, commit 1c787e9, schematic). Its pair was widened and
lengthened for that offset, which lowered the int2 loop UGF from about
280 MHz to the figures above. The noise is an estimate from .noise, which
cannot show the switched kT/C of Cc. The kit's rppd makes 4kTR noise in
.noise (checked against a single resistor in the noise bench).

The comparator drives equal inverters from its StrongARM outputs into a
NOR set-reset latch, so that the StrongARM sees the same load whatever the
latch holds. In the comparator bench 10 mV resolved in 0.294, 0.502 and
0.188 ns at typ, slow and fast (0.6 ns allowed at slow), and a 2 mV input
after 15 mV of either sign was decided the same way at every corner
(comparator_resolve and comparator_memory).

The block benches were also run at the crossing corners of supply,
temperature and passives (doc/crossings.rst, `make crossings`).

The quantizer, delay line and control logic are described with their own
figures in the block notes (doc/quantizer_blocks.rst).

5. Whole-loop characteristics
-----------------------------

The figures in this section come from the whole loop on transistors in the
sign-off run of commit cc2aa63 (int1 drawn and extracted, the other blocks
schematics with estimated wire loads, control logic as the synthesised
sg13g2 netlist). Each loop bench first measures the loop delay of the
single delay sections on the quantizer path alone and picks the dsel code
nearest its target. It then runs the loop from the supply ramp, releases
rst_n 200 ns after it, and counts the settling clocks from the first clk0
edge after the release. The stability bench holds +0.25 FS at the input
for 32 settling and 256 recorded clocks, and runs the loop model on the
same input, setting and record with parameters from its own block runs at
its corner. The linear swing of each integrator is swept with the bias
that eld_bias gives it in the loop.

=================================  =======  =======  =======  ============
Figure                             typ      slow     fast     Limit
=================================  =======  =======  =======  ============
dsel code                          21       12       26
tau_d (Ts)                         0.504    0.516    0.502    0.45 to 0.55
tau_d spread over the run (ps)     41       76       26
weighted mean error (FS)           0.0002   0.0015   0.0011   0.02 max
model minus transistors (FS)       0.0001   0.0016   0.0008   0.01 max
int1 peak, share of swing (%)      44.9     39.4     56.1     80 max
int1 peak in the model (%)         44.2     36.9     65.8
int2 peak, share of swing (%)      23.1     19.9     28.4     80 max
int2 peak in the model (%)         22.1     19.0     28.7
int1 linear swing (V, diff.)       +-0.46   +-0.47   +-0.45
int2 linear swing (V, diff.)       +-0.60   +-0.55   +-0.65
first clock inside 50 % of swing   0        0        181
CPU time (s)                       2519     2376     2708
=================================  =======  =======  =======  ============

The clock from which both integrators stay inside half of their linear
swing marks the last peak above half, which int1 passes in normal operation
with this input, and not a recovery from reset. The int1 peak at fast
comes from rare excursions of the bit pattern. The model's peaks agree
with the transistors' within 1 point at typ and 2.5 points at slow, and
int2's within 0.3 points at fast, but at fast the model's own bits reach an
int1 excursion 9.8 points higher than the transistors' record. With -0.25
and +0.3 FS at the input (`make dc-runs`, commit 44e2a9c) the transistors
read 64.9 and 54.7 % at fast and the model agreed within 0.9 points.

The comp bench steps dsel through the codes nearest 0.1, 0.2, 0.3, 0.4 and
0.5 Ts, 16 clocks each after 8 of settling, in one run with a square wave
of +-0.45 FS at the input, positive in the first half of each setting, and
integrates the current through Rc in every period. charge_error_pct is the
error of the charge against 2 I_DAC2 tau_d of the worst setting and
category. category_gaps counts the categories with no transition at a
setting or fewer than three over the sweep. The fit of
Q = 2 I_DAC2 (tau_d - t_off)(1 + g) over the five settings is printed
beside it for the designer and gates nothing.

=================================  =======  =======  =======  ============
Figure                             typ      slow     fast     Limit
=================================  =======  =======  =======  ============
charge error, worst (%)            2.83     3.89     4.81     10 max
category gaps                      0        0        2        0 max
rise mean error (%)                -0.49    +0.87    -1.65
fall mean error (%)                -0.70    +0.68    -1.98
t_off (ps)                         +10      -98      -21
g (%)                              -0.31    -1.75    -2.25
shortest setting (Ts)              0.108    0.116    0.094
longest setting (Ts)               0.505    0.518    0.503
dump time constant (ns)            0.81     1.41     0.90
residue at next clk0 (%)           0.16     1.65     0.17
I_DAC2 (uA)                        3.12     2.84     3.42
CPU time (s)                       974      874      1013
=================================  =======  =======  =======  ============

The figure below gives the worst category error of every setting against
its tau_d (scripts/plots.py, same run).

.. image:: charge_error.png
   :width: 600

Three mismatch samples at typ, run at the settings nearest 0.1 and 0.5 Ts,
gave 1.61, 1.98 and 2.55 %, with 5, 3 and 1 categories short of the rule.
The compensation block bench over 30 samples at typ and at the crossing
corners is recorded in doc/comp_mismatch.rst. The sweep cannot start at
0.1 Ts at slow, where the shortest setting is 0.116 Ts.

The sine bench drives a -6 dBFS sine at 400 kHz and records 128 clocks
after 16 settling clocks at typ. The bitstream is filtered to the band by a
61-tap windowed-sinc low-pass, decimated by 4 and fitted with a sine of the
known frequency. The loop model runs on the same input, with the sine's
phase at the first clk0 edge and parameters from the bench's own block
runs, and its record is judged the same way. The short record shows that
the loop converts, and it is not the 500 kHz-band SNDR of the
specification, which the model gives (Section 6).

=============================  =========  ========
Figure                         typ        Limit
=============================  =========  ========
SINAD of the short record      47.4 dB    40 min
SINAD of the model's record    49.6 dB
power (vdd, vrefp and vrefn)   2.22 mW    5 max
tau_d at dsel = 21             0.504 Ts
=============================  =========  ========

The power rose from 1.88 mW, mostly by the larger ota1 current, and stays
within the budget of 2.4 mW. The SINAD of the short record moves by several
dB with the phase of the sine and small changes of the loop (55.2 dB in the
sign-off run of commit e73995a).

6. Loop model
-------------

The real-number SystemVerilog model in model/ holds both integrators with
the DC gain and loop UGF of their OTAs and clipped at their linear swing,
the comparator with its offset, hysteresis and decision time, NRZ DAC1 and
DAC2, and the compensation charge of 2 I_DAC2 tau_d times the measured
charge gain, dumped with the measured time constant. Noise enters at the
input, white and flicker, fitted to the .noise spectrum of the extracted
int1, and as a charge of sqrt(kT Cc) per transition. The model starts from
the zero state at the release of rst_n. Its equations and the block run of
each parameter are given in the loop model document (doc/loop_model.rst).

The model bench measures the parameters at the corner in short block runs
of the transistors, each once, and runs the model with a -6 dBFS sine on
bin 101 of 2^16 clocks (98.6 kHz) after 256 settling clocks. The bitstream
is weighted with a Hann window, the signal takes bins 98 to 104, and bins 3
to 512 (500 kHz at OSR 64) outside them count as noise and distortion. The
table below gives the sign-off run of commit cc2aa63 (model, with
parameters from block runs on the extracted int1 and the other blocks as
schematics).

==================================  =======  =======  =======  ==========
Figure                              typ      slow     fast     Limit
==================================  =======  =======  =======  ==========
SNDR, -6 dBFS, own tau_d (dB)       69.02    69.03    68.26    64 min
SNDR without compensation (dB)      58.91    60.58    52.31
SNDR at tau_d = 0.10 Ts (dB)        68.49    68.87    66.63
SNDR at tau_d = 0.55 Ts (dB)        69.56    69.85    67.96
tau_d of the chosen code (Ts)       0.500    0.508    0.499
charge gain of the block run        1.000    1.007    0.991
model bench CPU time (s)            168      179      172
==================================  =======  =======  =======  ==========

The stretch row (68 dB) is met at every corner. Each bench runs its own
block runs and delay probe, and none copies the runs of another. The model
itself runs a record of 2^16 clocks in about 6 s under Verilator.

Each integrator output in the model carries the bump that a step of
summing current makes before the OTA answers, measured at the corner on
the loaded integrator (loop model document, Section 1). The stability
bench runs the model on its own input, setting and record and compares the
weighted mean (model_agreement) and both integrator peaks with the
transistors' (Section 5), and the sine bench runs it on the sine bench's
input and record and prints its SINAD beside the transistors'.

The figure below gives the SNDR against tau_d with and without the
compensation at the three corners (model, parameter files of the model
bench of the sign-off run of commit eb41f22, before the output bump entered
the model and before this revision's circuit changes, `make model-sweeps`, recorded in
doc/model_sweeps.rst with the SNDR against input level). Without
compensation the loop keeps converting but reads 58.0, 59.9 and 46.9 dB at
0.55 Ts at typ, slow and fast. With it the SNDR stays between 67.0 and
70.1 dB over 0.1 to 0.55 Ts at every corner. The SNDR peaks near -6 dBFS,
and at 0 dBFS the loop overloads (36 to 38 dB).

.. image:: model_sweeps.png
   :width: 600

The output spectrum at typ below comes from the record of the model bench
(scripts/plots.py).

.. image:: spectrum_typ.png
   :width: 600

7. Control logic and flow
-------------------------

eld_ctrl is SystemVerilog (rtl/eld_ctrl.sv), synthesised by Yosys to
sg13g2 standard cells, with the window cells instantiated by hand and
kept. The rtl bench closes the RTL around sdm_analog of the model, with
a delay-line stand-in that sets tau_d, under Icarus with the kit cells
that eld_ctrl instantiates. It checks every period of the patterns 0000,
0011 and 0101 at 0.1, 0.5 and 0.55 Ts and of a sine record at 0.1 and
0.5 Ts: the window against tau_d, up or dn by y_old, md from the
transition to the next clk0, rst3 only without a transition, and the clear
by RST2. The kit's Verilog cells have no delay, so the window timing, skew
and recovery are judged on transistors by the ctrl and comp benches and in
the flow. The reset test drives X on every input before reset and counts
unknown outputs after it.

The flow bench takes the synthesised netlist through the kit's stock
OpenROAD flow for ihp-sg13g2, with the constraints of the architecture
(Section 5.2) in flow/constraints.sdc, each exception with its reason, and
times the routed block with OpenSTA at the slow and fast Liberty corners
with 5 % derate. The table below gives the sign-off run of commit cc2aa63
(routed layout, OpenSTA, slow Liberty at 1.08 V and 125 C, fast at
1.32 V and -40 C).

=====================================  =======  =======  ============
Figure                                 slow     fast     Limit
=====================================  =======  =======  ============
detailed-route violations              0                 0 max
setup slack (ns)                       0.038    0.301    0 min
hold slack (ns)                        0.347    0.147    0 min
same-edge recovery slack (ns)          0.672    0.301    0 min
T2 - T1 of up, routed (ps)             143.5    63.6
T2 - T1 of up, synthesised (ps)        131.3    59.5
T2 - T1 of dn, routed (ps)             145.8    64.9
T2 - T1 of dn, synthesised (ps)        131.7    60.2
change by placement and routing (ps)   14.1              60 max
=====================================  =======  =======  ============

The worst setup path at slow runs from the comparator into the retiming
flip-flop at the shortest setting in use (dsel = 0, 0.1145 Ts), with the
comparator's 10 mV decision of 0.502 ns as its input delay. Settings below
0.1 Ts are not used, so at fast the earliest clkd is that of dsel = 3.

The rtl bench checked 4672 periods with no failure, and the reset test
found no unknown output after reset. The planted fault that leaves RST2
out of the window clear gave 13549 failures (rtl bench on a patched copy
of commit 2d20c2b).

T2 - T1 of the logic is not zero by design, because the stop delay cell
makes up for the DAC2 switch outside the logic. window_skew_ps is the
change that placement and routing make to it, routed against synthesised,
over both corners and both edges.

8. Layout
---------

The first integrator is drawn by scripts/int1_layout.py from the kit's
PCells as two halves that are mirror images about one vertical axis, each
device placed by name. The input pair is a common-centroid quad with
dummies, the second stage and loads are interdigitated across the axis,
R_in and R_dac1 are interleaved, and C1 is a common-centroid checkerboard
of eight units with a dummy row. The extracted wiring capacitance of
sp/sn, x1p/x1n and outp/outn agrees within 0.11 % between the halves
(`make layout`). The drawing, its checks and the extracted wiring are
described in the int1 layout datasheet (doc/int1_layout.rst). Every bench
simulates the extracted int1, with its fingers joined into one device
each.

.. image:: int1_layout.png
   :width: 400

9. Limitations of this revision
-------------------------------

The comp bench cannot judge every category of transition at every setting
in its 16 clocks. The loop makes runs of two equal bits near zero input and
runs of four to six after a step of the input, so transitions after a
transition are missed at fast and in every mismatch sample, and the rows
comp_categories and comp_categories_mismatch are in the pending list
(Section 5). The charge of every category that occurs is judged (failure
note on the comp bench categories). The shortest delay setting at slow is
0.116 Ts instead of 0.1 Ts.

At the crossing corners (doc/crossings.rst) every ota1 row holds, nominal
and over ten samples, but the worst samples miss the margins that the
architecture asks for by a little: 153.8 MHz against 157.5 MHz at ss,
1.08 V, 100 C with wcs passives and 61.2 degrees against 62 at ff, 1.32 V,
0 C. The replica loop reads 56.5 degrees at ff, 1.32 V, 0 C, and the
start-up takes 201.5 to 259.5 ns at five crossing corners with 1.08 V,
against 200 ns.

The int1 peak at fast reads 64.9 % of its linear swing with -0.25 FS at
the input, against the 60 % that the architecture asks for (56.1 % at
+0.25 FS in the sign-off run). The systematic charge error reads 4.81 % at
fast, over the 4 % line of the architecture. These items are listed in
the pending list with their figures.
