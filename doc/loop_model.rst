.. ==========================================================================
.. loop_model.rst  Real-number loop model and its parameters
.. ==========================================================================

Meitrak loop model
==================

1. Model
--------

The loop model is written in real-number SystemVerilog. model/sdm_analog.sv
holds the analog part of the loop, and model/sdm_model.sv wraps it with a
behavioural control logic, an input source and the record. The model starts
from the zero state at the release of rst_n, as the transistors do, and
clk0 rises 0.5 Ts after the release.

Each integrator is an OTA of DC gain A and loop UGF f_u driving its
integrating capacitor. The capacitor voltage vc integrates the currents
into the summing node, and the OTA output follows it with the closed-loop
time constant, which is solved exactly over each step of 0.125 ns and at
every input event:

- dvc1/dt = ((vin + vn)/R_in - vdac/R_dac1 - x1 (1/R_in + 1/R_dac1)) / C1
- dvc2/dt = (v1/R2 - vdac/R_dac2 - x2 (1/R2 + 1/R_dac2)) / C2 + 2 i_Rc / C2
- tau ds/dt = A/(A + 1) vc - s, with tau = A / (2 pi f_u (A + 1)) and x = vc - s
- v = s - e z i_f, with i_f the summing current through s tau/(1 + s tau)^2

The OTA state s is clipped at the linear swing of its integrator. A step of
summing current first flows through the integrating capacitor into the
output's load, before the OTA answers, so the output v moves against the
integration for about one time constant and then returns to s. The bump
peaks at z times the current step, one tau after it. On int1 the step is
the DAC1 current, and on int2 the DAC2 current and the dump of Cc through
Rc. Without the bump the model's integrator peaks were 6 to 7 points of
swing below the transistors' (failure note on the model's integrator
peaks). vdac is
+-(vrefp - vrefn) and follows dout after the DAC switch delay t_dac. The
comparator decides on the rising edge of clk0 against its offset, and its
threshold moves by the measured hysteresis against its last decision. The
decision appears on cmp t_cmp later, and the control logic retimes it so
that the DAC2 output turns at tau_d.

While up or dn is high, the charge q on Cc grows at 2 I_DAC2 times the
measured charge gain, with 2 I_DAC2 = 2 (vrefp - vcm)/R_dac2 and the sign
of the DAC2 current after the transition. While md is high, q decays with
the measured dump time constant into the int2 summing node, and rst3 sets
it to zero. Noise enters as a seeded source at the input, white plus a
flicker part made of seven first-order processes a decade apart, sized
from the .noise spectrum of the first integrator, and as a charge of
sqrt(kT Cc) at the end of every window.

The behavioural control logic follows the compensation timing of the
architecture (Section 5). dout is launched at tau_d - t_dac after clk0, the
window runs from clk0 to the DAC2 transition, md from the transition to the
next clk0 edge, and rst3 from 0.75 Ts to Ts in periods where md stayed off.

Verilator runs a record of 2^16 clocks in about 6 s with noise, and Icarus
13.0 about 220 s (4096 clocks measured and scaled, nominal parameters), so
the standalone model is built with Verilator. sdm_analog compiles in both.

2. Parameters
-------------

Parameters are read at time 0 from the file named by +params=FILE, one name
and value a line in SI units. model/nominal.params holds the architecture's
nominal values. The model bench measures the table below at the corner in
short block runs through the corner's header and netlist (int1 extracted),
each once, and writes them to model.params in its run folder.

===================  ===============================================================
Parameter            Block run
===================  ===============================================================
r_in, r_dac1, r2,    rppd and cap_cmim of the schematic geometry at the corner, one
r_dac2, c1, c2, cc,  operating point for the resistors and one AC point at 1 MHz for
rc                   the capacitors
a1, gbw1, a2, gbw2   OTA gain at 1 kHz and integrator loop UGF, in the ota1 and ota2
                     benches (both integrators, comparator, bias and compensation
                     network as loads, and in the ota1 bench 100 k across each C2,
                     which holds the int2 summing nodes as the loop does)
z1, z2               largest output excess over the model's lagging ramp after a
                     step of 25 uA a side into the summing nodes, per unit
                     current, in the circuits of the ota1 and ota2 benches
swing1, swing2       linear swing of each integrator, the smaller of its two ends
t_cmp                mean resolution time at +-10 mV with the load of the retiming
                     flip-flop
cmp_offset,          two flips of a 1 mV staircase from -15 to +15 mV and back
cmp_hysteresis
charge_gain,         eld_bias and eld_comp driven through the windows of the
tau_dump             compensation block bench, charge per transition against
                     2 I_DAC2 tau_d (sign included) and the decay of the dump current
noise_white,         .noise of the noise bench from 100 Hz to 500 kHz, fitted as
noise_kf             white + kf/f by relative error
tau_d                delay probe of the quantizer path, code nearest 0.5 Ts
t_dac, t_stop        not measured, 0.1 ns each. The standalone model launches dout
                     at tau_d - t_dac, so only tau_d sets the loop
===================  ===============================================================

The charge gain is the ratio of the differential charge to 2 I_DAC2 tau_d,
summed over the six transitions of the block bench (0.1, 0.3 and 0.5 Ts in
both directions). It carries the sign of the charge, so Sp and Sn swapped
in eld_comp give a gain near -1, which the model then applies.

The table below gives the error of the charge per transition in the block
run against 2 I_DAC2 tau_d at typ and fast, on each side and as the
differential mean that reaches the second integrator (model bench runs of
commit a107c0e). An up transition charges the p side through its sink and
the n side through its source, and a dn transition the other way round.

==============  ===========  ===========  ===========  ===========
Transition      typ p / n    typ diff.    fast p / n   fast diff.
==============  ===========  ===========  ===========  ===========
up, 0.1 Ts      +3.37/+0.53  +1.95        +0.59/+8.11  +4.35
dn, 0.1 Ts      +0.27/+4.02  +2.15        +8.26/+1.01  +4.64
up, 0.3 Ts      +2.23/-1.36  +0.44        +1.62/+1.11  +1.37
dn, 0.3 Ts      -1.36/+2.24  +0.44        +0.84/+1.95  +1.40
up, 0.5 Ts      +1.39/-1.74  -0.18        +0.29/+0.32  +0.31
dn, 0.5 Ts      -1.71/+1.41  -0.15        +0.31/+0.31  +0.31
==============  ===========  ===========  ===========  ===========

The whole-loop comp bench read a worst error of 4.06 % at typ and 3.07 % at
fast in the sign-off run of commit 20ac4ea. The block run drives ideal
windows of exactly tau_d into a virtual ground held at vcm through 300 ohm,
so it holds the source and sink ratios, the switch charge and the dump
residue, but not the window timing of the control logic (T2 - T1 and
t_off), the movement of the int2 summing node, the ota2 offset that a
repeat leaves on Cc, or the RST3 timing of the loop. The comp bench also
takes the worst of four categories over five settings, each from a few
transitions. The compensation block bench judges each side on its own,
while the loop and the model see the mean of the two sides. At 0.1 Ts the
side errors of this run are up to 8.3 % at fast while their mean stays at
4.6 %, so a per-side figure reads about twice the differential one. This is
the likely reason why the compensation block bench reads 12.15 % at ff,
1.08 V, 100 C where the whole loop reads 4.33 %. That crossing corner was
not run here.

3. SNDR measurement
-------------------

The model bench drives a -6 dBFS sine on bin 101 of a 2^16-clock record
(98.6 kHz), which holds a whole number of its periods, after 256 settling
clocks. The bitstream is mapped to +-1, weighted with a Hann window and
transformed. The signal takes bins 98 to 104, and bins 3 to 512 (500 kHz,
OSR 64) outside them count as noise and distortion. sndr_db is judged
against the specification's 64 dB.

4. Results
----------

The table below gives the model bench at each corner (`signoff sim
signoff/meitrak.toml model --corner CORNER --samples 0`).

The parameter files and figures are those of commit a107c0e (int1 extracted,
other blocks as schematics), before the comparator lost its memory of the
last decision (failure note on the comparator memory). With the new
comparator the sign-off run of commit eb41f22 read 70.12, 69.05 and
69.46 dB at typ, slow and fast, with no hysteresis at any corner, and its
stability runs gave model_delta_fs of 0.0001, 0.0017 and 0.0010 (datasheet,
Sections 5 and 6).

==================================  ========  ========  ========  =========
Figure                              typ       slow      fast      Limit
==================================  ========  ========  ========  =========
sndr_db, compensated, own tau_d     68.10     69.22     63.72     64 min
sndr_nocomp_db                      57.06     59.73     46.68
sndr_tau010_db (tau_d 0.10 Ts)      67.28     69.05     63.85
sndr_tau055_db (tau_d 0.55 Ts)      68.19     68.82     64.46
tau_d of the chosen code (Ts)       0.500     0.508     0.499
dsel code                           21        12        26
charge gain                         1.0022    0.9999    1.0105
dump time constant (ns)             0.655     1.138     0.488
comparator hysteresis (mV)          3.5       1.5       6.0
comparator resolution time (ps)     291       487       195
ota1 gain, loop UGF (MHz)           950/208   848/212   902/173
ota2 gain, loop UGF (MHz)           1286/145  1117/157  1239/121
int1, int2 linear swing (V)         0.57,     0.52,     0.61,
                                    0.61      0.55      0.70
input-referred noise of the fit     24.4      24.2      26.7
(uVrms, 100 Hz to 500 kHz)
int1, int2 peak in the record (V)   0.36,     0.29,     0.51,
                                    0.13      0.10      0.25
cpu_s of the bench                  251       249       289
==================================  ========  ========  ========  =========

The fast corner misses the row. Its comparator moves its threshold by
6.0 mV against the last decision, and the same record without that
hysteresis reads 68.75 dB (failure note on the model SNDR at fast). About
190 s of each bench's CPU time is the delay probe.

With Sp and Sn swapped in eld_comp (the planted fault, a patched copy at
typ), the block run gives a charge gain of -1.002 and the model reads
52.64 dB, with 58.28 dB without compensation.

The stability bench runs the model on its own input (+0.25 FS), setting
(dsel code and the loop delay measured in its transistor run) and record
(32 settling and 256 recorded clocks, triangular-weighted mean), with
parameters from its own block runs. The table below gives the sign-off run
of commit cc2aa63, with the output bump of each integrator in the model.

================================  ===========  ===========  ===========
Figure                            typ          slow         fast
================================  ===========  ===========  ===========
model_delta_fs (0.01 max)         0.0001       0.0016       0.0008
int1 peak, transistors (%)        44.9         39.4         56.1
int1 peak, model (%)              44.2         36.9         65.8
int2 peak, transistors (%)        23.1         19.9         28.4
int2 peak, model (%)              22.1         19.0         28.7
================================  ===========  ===========  ===========

The int1 peak at fast follows rare excursions of the bit pattern, which
the model's bits reach in this record and the transistors' do not. With
-0.25 and +0.3 FS at the input at fast (`make dc-runs`, commit 44e2a9c)
the int1 peaks read 64.9 and 54.7 % on transistors and 65.7 and 55.6 % in
the model. Before the bump entered the model, its peaks were 6 to 7 points
of swing below the transistors' at typ (43.4 and 16.5 % against 49.6 and
23.0 %, sign-off run of commit e73995a). The sine bench's short record
read 49.6 dB in the model against 47.4 dB on transistors in the run of
commit cc2aa63.

5. Use
------

`make model-run INPUT=dc:0.25 PARAMS=FILE DSEL_TAU=0.3` runs one record and
prints the weighted mean, both integrator peaks and, for a sine input
(INPUT=sine:-6), the SNDR. COMP=0 turns the compensation off, and CLOCKS
sets the record length. `make model-sweeps` runs the sweeps of
doc/model_sweeps.rst over the three corners, either after a model bench run
at each or from FROM=FOLDER.
