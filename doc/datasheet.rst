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
the DAC2 input changes, and the charge is then dumped through Rc into the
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
rst_n         in         asynchronous reset, low active
dsel[4:0]     in         loop-delay setting
dout          out        bitstream, launched by clkd
clk0          out        64 MHz sampling clock
============  =========  ==================================================

3. Operation
------------

3.1 Loop coefficients
~~~~~~~~~~~~~~~~~~~~~

The first integrator has R_in = R_dac1 = 10 kOhm and C1 = 6 pF, the second
R2 = 42 kOhm, R_dac2 = 80 kOhm and C2 = 2 pF. The ratio of the DAC2 path to
the double-integration path is k2/k1 = R_dac1 C1 R2 / (R_dac2 Ts) = 2.0. The
zero-delay value is 1.5. The compensation restores every DAC2 transition,
but the DAC1 error is left, and it lowers the effective k2 by about
k1 tau_d, so k2/k1 is raised by 0.5.

3.2 Clock and reset signals
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench supplies clk at 2 fs. The control logic divides it to clk0 and
decodes RST2 (clk and clk0 both low, 0.75 Ts to Ts) from the two. Running
clk at twice the sample rate gives the quarter-period reset phases without
a second clock input, so the IP takes one clock pin. The paper's design ran
at 250 MS/s for a 2 MHz band. At 64 MS/s the same OSR covers 500 kHz, and
the longer period leaves room for a transistor-level loop delay of up to
0.55 Ts from a delay line of cap-loaded inverters.

The table below lists the signals of one period, with t from the clk0 edge.

========  ======================================  =========================
Signal    Asserted                                Released
========  ======================================  =========================
up / dn   0, when y_old is 0 / 1                  dout / doutb edge, or RST2
md        dout or doutb edge                      next clk0 edge
RST2      0.75 Ts                                 Ts
rst3      0.75 Ts, only where md stayed off       Ts
========  ======================================  =========================

3.3 Choice of Cc and Rc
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

3.4 Noise budget
~~~~~~~~~~~~~~~~

The input-referred noise is integrated from 100 Hz to 500 kHz. The four
10 kOhm resistors of int1 contribute 20 uVrms at 100 C, and ota1 is doubled
by the noise gain 1 + R_in/R_dac1. The second integrator, the comparator
and the kT/C of Cc are divided by the gain of int1 in the band. The target
is 25 uVrms (the stretch row) against 40 uVrms in the specification.

4. Block characteristics
------------------------

The figures in this section come from the block benches of the sign-off
run of this tree (schematic with estimated wire loads, no extraction). The
loop gains and margins are taken by Tian's method with the loop opened at
the split ports of each integrator and every load in place.

=========================  ======  ======  ======  ===========
Figure                     typ     slow    fast    Limit
=========================  ======  ======  ======  ===========
ota1 DC gain (dB)          60.3    59.2    59.9    55 min
int1 loop UGF (MHz)        207     221     173     150 min
int1 loop PM (deg)         68.3    70.4    65.6    60 min
int1 CM loop PM (deg)      73.5    74.6    72.7    45 min
ota2 DC gain (dB)          60.2    59.2    59.9
int2 loop UGF (MHz)        340     392     264
int2 loop PM (deg)         65.7    63.4    64.8    60 min
int2 CM loop PM (deg)      62.7    62.4    61.9    45 min
replica loop PM (deg)      66.5    65.7    70.2    60 min
replica current (uA)       6.28    5.73    6.87
noise, 100 Hz-500 kHz      32.9    31.8    37.8    40 max
(uVrms, input-referred)
int1 power (mW)            0.90    0.78    1.05
int2 power (mW)            0.59    0.51    0.68
=========================  ======  ======  ======  ===========

Ten mismatch samples of the ota1 bench at typ gave a gain of 60.26 to
60.32 dB, a UGF of 204 to 210 MHz and a phase margin of 68.2 to 68.7
degrees. The noise is an estimate from .noise, which cannot show the
switched kT/C of Cc. The kit's rppd makes 4kTR noise in .noise (checked
against a single resistor in the noise bench). The noise stays above the
25 uVrms target because ota1 adds more than its 6.5 uVrms share.

The quantizer, delay line and control logic are described with their own
figures in the block notes (doc/quantizer_blocks.rst).

5. Whole-loop characteristics
-----------------------------

The figures in this section come from the whole loop on transistors
(schematic with estimated wire loads, control logic as the synthesised
sg13g2 netlist) in the sign-off run of commit caa8a4a, started by .ci/run
on a clean clone. Each loop bench first measures the loop delay of the
single delay sections and picks the dsel code nearest its target, then runs
the loop from a supply ramp. The stability bench holds +0.25 FS at the input
for 32 settling and 256 recorded clocks.

=================================  =======  =======  =======  ===========
Figure                             typ      slow     fast     Limit
=================================  =======  =======  =======  ===========
dsel code                          20       11       24 (1)
tau_d (Ts)                         0.506    0.496    0.501      0.45 to 0.55
tau_d spread over the run (ps)     43       103      33
weighted mean error (FS)           0.0002   0.0016   0.0018      0.02 max
int1 peak, share of swing (%)      51.5     48.7     89.8      80 max
int2 peak, share of swing (%)      27.2     21.9     44.7      80 max
int1 linear swing (V, diff.)       +-0.61   +-0.55   +-0.66
int2 linear swing (V, diff.)       +-0.65   +-0.57   +-0.69
=================================  =======  =======  =======  ===========

(1) The fast-corner stability run of that sign-off run stopped in its delay
probe on a 20-minute limit. The fast column comes from a single run of the
stability bench on commit 05a37b1 (`signoff sim`), whose delay probe runs on
the quantizer path alone (comparator, delay line, control logic and DAC with
a driven comparator input). That probe picked the same codes at typ and slow
within 5 ps of the in-loop probe. The int1 peak at fast (0.60 V) falls in
clocks 31 to 47, while the loop still recovers from power-up, and misses the
80 % row. Later peaks stay between 0.3 and 0.5 V.

The comp bench steps dsel through the codes nearest 0.1, 0.2, 0.3, 0.4 and
0.5 Ts in one run with a -6 dBFS sine at the input, and integrates the
current through Rc in every period. The table below gives mismatch sample 3
at typ from the same sign-off run, as the error of the charge against
2 I_DAC2 tau_d per category.

================================  ========
Category                          Error
================================  ========
rise after a repeat               -6.8 %
rise after a transition           -9.0 %
fall after a repeat               -7.7 %
fall after a transition           -7.2 %
worst setting (0.110 Ts, fall     -14.8 %
after a transition)
charge in periods without a       0.4 %
transition
================================  ========

The charge is 6 to 9 % short in every category, so most of the 10 % is used
by one systematic term. The row takes the worst category over all settings
(9.0 %), and the 0.1 Ts setting alone is worse. The slow-corner comp run
stopped in ngspice on both of its tries, so comp_charge is not shown at every
corner. Both points are in the pending list.

The sine bench drives a -6 dBFS sine at fs/256 (250 kHz) and records 352
clocks after 32 settling clocks at typ. The bitstream is filtered to the band
by a 129-tap windowed-sinc low-pass, decimated by 4 and fitted with a sine of
the known frequency. The table below gives the result of the same sign-off
run. The short record holds just over one period of the input, so the SINAD
of this run shows that the loop converts, and it is not the 500 kHz-band
SNDR of the specification, which the model must give.

=============================  =========  ========
Figure                         typ        Limit
=============================  =========  ========
SINAD of the short record      59.6 dB    40 min
fitted amplitude               0.498 FS
power (vdd, vrefp and vrefn)   1.87 mW    5 max
tau_d at dsel = 20             0.506 Ts
=============================  =========  ========

6. Limitations of this revision
-------------------------------

The model, the control-logic bench, the flow of the control logic, the
drawn first integrator and the planted faults are not built. Every row
that they judge stands in the pending list. Most loop runs stop once in
ngspice on a too small time step and are repeated, the loop takes 45 to 55
clocks to recover from power-up, and the compensation charge is 6 to 9 %
short at typ. These are listed too.
