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
up / dn   0, when y_old is 0 / 1                  DAC2 edge, or RST2
md        DAC2 edge                               next clk0 edge
RST2      0.75 Ts                                 Ts
rst3      0.75 Ts, only where md stayed off       Ts
========  ======================================  =========================

3.3 Reset and start-up
~~~~~~~~~~~~~~~~~~~~~~

vrefp, vrefn, vcm and ibias come up with vdd, as an on-chip reference would.
While rst_n is low, the control logic holds clk0 and dout low and clears the
window flip-flops, md is asserted and rst3 stays open, and a transmission
gate across each integrating capacitor holds both integrators at zero. The
C1 gate carries the DAC1 and input current of about 31 uA into each int1
summing node, so its PMOS is 144 um wide with its well on the summing node,
which removes the body effect at 0.6 V. The bias, the replica amplifier and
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

The table below gives the startup bench in the sign-off run of commit
49e3a73 and in that of commit 20ac4ea, with the load gate switches (int1
drawn and extracted). It ramps vdd, the references, vcm
and ibias from zero in 20 ns with rst_n held low and +0.25 FS at the input.
settle_ns is the last time after the ramp at which any bias node,
common-mode output or integrator output is more than 5 mV from its final
value, and hold_mv is the differential output held by the switches.
startup_settle and reset_hold_int1 are project rows of the sign-off.

======================  ======  ======  ======  ========
Figure                  typ     slow    fast    Target
======================  ======  ======  ======  ========
settle_ns, 49e3a73      403.1   423.7   400.5   200 max
settle_ns, 20ac4ea      164.3   123.7   151.7   200 max
hold_mv, int1           0.46    8.95    -3.11   10 max
hold_mv, int2           2.29    7.03    -0.22
======================  ======  ======  ======  ========

At typ and fast the int2 outputs are the last to enter the band, because
the int2 bias charges its large tail and sink gates from the 20 uA
reference. At the five crossing corners the same bench read 117.5 to
188.8 ns (doc/crossings.rst, commit 1a22c35).

The faults met on the way (the reset switch load on ota1, the slow replica
and int1 load gates, the common mode of int2 in reset and the load gates of
the resized OTAs) have their notes in doc/failures.

3.4 Choice of Cc and Rc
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
sources and sinks of eld_comp are 3.5 % wider than their replicas in
eld_bias, which trims the remaining ratio error of the charge.

3.5 Noise budget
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
and the loads (120u/1.5u) are sized by gate area, and the CMFB trim devices
have 3 kOhm of source resistance. Before this sizing the same bench read
32.8, 31.7 and 37.7 uVrms, with the trim devices alone at 20.2 uVrms at
fast. The five largest single contributors at every corner are now the four
resistors and one input device, each with 13.2 to 14.3 % of the power. The
devices of int2, the comparator and eld_comp add less than 0.1 uVrms at the
int1 output, where the bench takes its figure. The switched kT/C of Cc does
not appear in .noise and must be added by the model. In the sign-off run of
commit 20ac4ea, on the drawn and extracted int1, the noise row read 24.6,
24.4 and 27.0 uVrms at typ, slow and fast.

4. Block characteristics
------------------------

The figures in this section come from the block benches of the sign-off
run of commit 20ac4ea, with int1 drawn and extracted (capacitance only) and
the other blocks as schematics with estimated wire loads. The loop gains
and margins are taken by Tian's method with the loop opened at the split
ports of each integrator and every load in place, the int2 summing nodes
loaded by eld_comp with md asserted.

=========================  ======  ======  ======  ===========
Figure                     typ     slow    fast    Limit
=========================  ======  ======  ======  ===========
ota1 DC gain (dB)          59.6    58.6    59.1    55 min
int1 loop UGF (MHz)        208     212     173     150 min
int1 loop PM (deg)         65.9    67.4    64.6    60 min
int1 CM loop PM (deg)      53.6    55.8    51.8    45 min
ota2 DC gain (dB)          62.2    61.0    61.9
int2 loop UGF (MHz)        145     157     121
int2 loop PM (deg)         71.6    73.8    67.8    60 min
int2 CM loop PM (deg)      53.8    56.4    54.1    45 min
replica loop PM (deg)      65.8    65.6    69.2    60 min
noise, 100 Hz-500 kHz      24.6    24.4    27.0    40 max
(uVrms, input-referred)
=========================  ======  ======  ======  ===========

Ten mismatch samples of the ota1 bench at typ gave a gain of 59.50 to
59.65 dB, a UGF of 193 to 218 MHz and a phase margin of 65.1 to 67.1
degrees. ota2's input offset is 0.39 mV (one sigma, ten samples of the ota2
bench at typ, commit 1c787e9, schematic). Its pair was widened and
lengthened for that offset, which lowered the int2 loop UGF from about
280 MHz to the figures above. The noise is an estimate from .noise, which
cannot show the switched kT/C of Cc. The kit's rppd makes 4kTR noise in
.noise (checked against a single resistor in the noise bench).

The block benches were also run at the crossing corners of supply,
temperature and passives (doc/crossings.rst, `make crossings`).

The quantizer, delay line and control logic are described with their own
figures in the block notes (doc/quantizer_blocks.rst).

5. Whole-loop characteristics
-----------------------------

The figures in this section come from the whole loop on transistors in the
sign-off run of commit 20ac4ea (int1 drawn and extracted, the other blocks
schematics with estimated wire loads, control logic as the synthesised
sg13g2 netlist). Each loop bench first measures the loop delay of the
single delay sections on the quantizer path alone and picks the dsel code
nearest its target. It then runs the loop from the supply ramp, releases
rst_n 200 ns after it, and counts the settling clocks from the first clk0
edge after the release. The stability bench holds +0.25 FS at the input
for 32 settling and 256 recorded clocks.

=================================  =======  =======  =======  ===========
Figure                             typ      slow     fast     Limit
=================================  =======  =======  =======  ===========
dsel code                          21       12       26
tau_d (Ts)                         0.504    0.516    0.502    0.45 to 0.55
tau_d spread over the run (ps)     43       76       22
weighted mean error (FS)           0.0005   0.0011   0.0013   0.02 max
int1 peak, share of swing (%)      53.5     48.7     67.6     80 max
int2 peak, share of swing (%)      24.9     20.6     28.6     80 max
int1 linear swing (V, diff.)       +-0.57   +-0.52   +-0.61
int2 linear swing (V, diff.)       +-0.61   +-0.55   +-0.70
first clock inside 50 % of swing   285      0        277
=================================  =======  =======  =======  ===========

The last line is the clock from which both integrators stay inside half
of their linear swing. int1 passes half of its swing in normal operation
with this input at every corner, so the line shows the last such peak and
not a recovery from reset. At typ the int1 peak of each group of eight
clocks lies between 36 and 54 % over the whole run, and it is 50.5 % in
the first eight clocks after the release, so the loop starts in its steady
state (stability run at typ with the circuit of commit 20ac4ea, read from
its waveform). The int1 peak at fast comes from rare excursions of the bit
pattern. Over small changes of the loop it read between 66 and 80 %
(failure note on the int1 swing at fast), 67.6 % in this run, so this row
has little margin at fast.

The comp bench steps dsel through the codes nearest 0.1, 0.2, 0.3, 0.4 and
0.5 Ts in one run with a -6 dBFS sine at the input, and integrates the
current through Rc in every period. charge_error_pct is the error of the
charge against 2 I_DAC2 tau_d of the worst setting and category. The fit
of Q = 2 I_DAC2 (tau_d - t_off)(1 + g) over the five settings is printed
beside it for the designer and gates nothing. The table gives the sign-off
run.

=============================  ========  ========  ========  ========
Figure                         typ       slow      fast      Limit
=============================  ========  ========  ========  ========
charge error, worst (%)        4.06      5.16      3.07      10 max
rise / fall mean error (%)     -0.59 /   -2.27 /   +1.25 /
                               -1.52     -2.68     +0.08
t_off (ps)                     +9        -57       +40
g (%)                          -0.52     -3.50     +2.34
shortest setting (Ts)          0.108     0.116     0.094
longest setting (Ts)           0.505     0.518     0.503
dump time constant (ns)        0.81      1.35      0.90
residue at next clk0 (%)       0.11      1.45      0.17
I_DAC2 (uA)                    3.14      2.90      3.35
=============================  ========  ========  ========  ========

Three mismatch samples at typ, run at the settings nearest 0.1 and 0.5 Ts,
gave 2.87, 1.36 and 7.39 %. The third has g = -5.0 %, a ratio error of the
sources and sinks, whose threshold mismatch is the largest of the mirrors.
The sweep cannot start at 0.1 Ts at slow, where the shortest setting is
0.116 Ts. The history of the figure is in doc/failures.

The sine bench drives a -6 dBFS sine at fs/160 (400 kHz) and records 160
clocks after 32 settling clocks at typ. The bitstream is filtered to the
band by an 81-tap windowed-sinc low-pass, decimated by 4 and fitted with a
sine of the known frequency. The sampled-data second-order loop of the unit
tests reads 55.4 dB through the same filter and fit. The short record shows
that the loop converts, and it is not the 500 kHz-band SNDR of the
specification, which the model must give.

=============================  =========  ========
Figure                         typ        Limit
=============================  =========  ========
SINAD of the short record      54.2 dB    40 min
power (vdd, vrefp and vrefn)   1.87 mW    5 max
tau_d at dsel = 21             0.504 Ts
=============================  =========  ========

6. Layout
---------

The first integrator is drawn by scripts/int1_layout.py from the kit's
PCells, with the input pair as a common-centroid array (four parts of each
device, ABBA over BAAB, with dummies), R_in and R_dac1 interleaved, and C1
as a common-centroid array of eight units inside a ring of 16 dummy units.
The drawing, its checks and the extracted wiring are described in the
int1 layout datasheet (doc/int1_layout.rst). Every bench simulates the
extracted int1, with its fingers joined into one device each.

.. image:: int1_layout.png
   :width: 600

7. Limitations of this revision
-------------------------------

The model, the control-logic bench, the flow of the control logic and
their planted faults are not built. Every row that they judge stands in the
pending list.

At the crossing corners ota1's loop UGF falls to 136 MHz at ss, 1.08 V,
100 C, and its phase margin to 58.1 degrees at ff, 1.32 V, 0 C
(doc/crossings.rst). ota1 runs from a bias current that is fixed over
temperature, and no mend was tried in this revision. The shortest delay
setting at slow is 0.116 Ts instead of 0.1 Ts, and three attempts show that
it needs a faster retiming stage than the kit's flip-flops. These are listed
in the pending list.

int1_swing at fast is met, but its peak comes from a rare excursion of the
bit pattern, which read between 66 and 80 % over small changes of the loop
(failure note on the int1 swing at fast).
