.. ==========================================================================
.. simulation_cost.rst  Time steps and CPU time of whole-loop runs
.. ==========================================================================

Simulation cost of the whole loop
=================================

1. Transient settings
---------------------

Every whole-loop transient uses Gear integration with trtol = 30, a first
step of 500 ps and a maximum step of 100 ps (the fourth argument of tran),
and runs once. A stop on a too small time step fails the bench. The loop
decks use KLU, which followed the same time points as SPARSE with about 5 %
less CPU time. The noise deck keeps SPARSE, because KLU breaks .noise.

Earlier pilot runs at typ set the tolerance. The trapezoidal rule with a
20 ps step cap took 833 steps per Ts, with the cap lifted 263, and with
trtol = 15 192 at the same tau_d within 0.5 %. Gear took 311 steps per Ts
with trtol = 15 and 233 with trtol = 30, with the same tau_d within 0.1 %.
A reltol of 2e-3 took 90 steps but moved tau_d by 6 %, so it is not used.

Without a maximum step most loop runs stopped once on a too small time step.
With a 200 ps maximum, two of eight loop runs at the fast corner still
stopped, and with 100 ps none of eight did, on time grids of 300 to 500 ps
(failure note "Whole loop: transient stops on a too small time step").

Savings per clock were tried again on the pilot bench of commit e02bb9a
(20 clocks at dsel = 16 and zero input, typ, schematic blocks with int1
extracted, `signoff sim` of a scratch bench that sets the options, four runs
together with six other loop runs on the eight cores). A larger cap would
be taken only where the mean tau_d of a stability run moved by less than
5 ps.

========================================  =========  ==========  ===========
Setting                                   steps/Ts   CPU s/clk   tau_d (Ts)
========================================  =========  ==========  ===========
landed: cap 100 ps                        309.1      7.24        0.4031
cap 150 ps                                284.7      7.00        0.4006
cap 200 ps                                276.9      6.98        0.4013
cap 100 ps, vntol 1e-5, abstol 1e-10      309.2      7.05        0.4030
========================================  =========  ==========  ===========

Most time steps are taken at the edges of the period, not at the cap: a
cap of twice the size removes 10 % of the steps and 4 % of the CPU time,
and moves tau_d of the pilot by 28 to 39 ps, so the cap stays at 100 ps.
The looser vntol and abstol take the same steps with 3 % less CPU time
and move the pilot's tau_d by 1.6 ps. The stability bench with them
(scratch bench of the same commit, typ and fast, eight runs on the
machine) gave the same mean error at both corners, tau_d within 0.0001 Ts
(1.6 ps) of the sign-off run of commit eb41f22, and 3143 and 3390 CPU
seconds against 3085 and 3277 there, so no saving showed with other runs on
the machine. The int1 peak at fast read 66.2 % against 54.5 %, a rare
excursion of the bit pattern moved by the small change (failure note on the
int1 swing at fast). The tolerances stay at their defaults.

2. Pilot
--------

The pilot bench runs the whole loop on transistors for 20 clocks after the
reset at dsel = 16 with zero input, and counts the time points of the
transient and the CPU time of ngspice. The sign-off run leaves it out,
because no row names it. `make blocks` runs it with the other design
benches at typ, slow and fast.

The table below gives the pilot runs of commit 1214600 (schematic,
`signoff sim` of the pilot bench, one corner a run, other runs sharing the
machine). The CPU time is divided by the whole simulated time in periods,
the 200 ns of reset included, and the steps are counted from the third clk0
edge on.

================================  ======  ======  ======
Figure                            typ     slow    fast
================================  ======  ======  ======
MOS transistors in the loop       523     523     523
time steps per Ts                 294     265     317
CPU seconds per simulated period  3.04    2.78    3.25
================================  ======  ======  ======

On the machine of the sign-off run of this landing, with nothing else
running, the same pilot of commit 1214600 took 5.54 CPU seconds a clock
(293.7 steps per Ts), and the pilot of commit e02bb9a 6.26 (575
transistors, 309.1 steps per Ts). This machine is therefore 1.8 times
slower per time step than the one of the table above, and the design of
commit e02bb9a costs 13 % more a clock than that of commit 1214600: 10 %
more transistors (20 more in the DAC, 16 in the control logic, 8 in the
delay line, 4 in the comparator, 2 in each integrator) and 5 % more
steps. Both runs took 41 us a transistor and time step over the whole run,
reset included.

The table below counts the transistors of each block in the pilot run of
commit 1214600.

============  ===========
Block         Transistors
============  ===========
eld_ctrl      342
delay_line    66
eld_comp      40
int2          26
int1          25
comparator    19
eld_bias      17
dac           32
============  ===========

3. Delay probe
--------------

Every loop bench first runs the quantizer path alone (comparator, delay
line, control logic and DAC, with a square wave at the comparator) to find
the dsel code nearest its target delay. The probe runs code 0 for two
periods, one of each bit direction, and each single-section code for one
period, so eight periods follow the first clk0 edge, against 21 before.
Each single-section step is taken against the code 0 period of the same bit
direction. The reset of the path ends 12 ns after the clock starts, which
brings the first clk0 edge to 43 ns.

Every section's inverter chain is driven whether it is selected or not, and
the cap nodes of section 4 are still moving when the next edge enters at
slow. With the codes probed from code 1 upwards, the period before code 16
ran code 8, whose later fall shortened the code 16 delay by 0.003 Ts at typ
and 0.0075 Ts at slow. The codes therefore run from code 16 down, so that
the section under test sees the same previous edge as with its code held.

The table below compares the two probes at each corner (`signoff sim` of a
scratch bench that calls the probe alone, schematic blocks with int1
extracted, three runs sharing the machine with other simulations). Both
chose the same code at every corner.

==========================  ==============  ==============  ==============
Figure                      typ             slow            fast
==========================  ==============  ==============  ==============
code nearest 0.5 Ts         21              12              26
predicted delay, 21 clocks  0.5003 Ts       0.5084 Ts       0.4994 Ts
predicted delay, 8 clocks   0.5006 Ts       0.5086 Ts       0.4994 Ts
largest section difference  0.0003 Ts       0.0003 Ts       0.0008 Ts
CPU time, 21 clocks         232 s           219 s           247 s
CPU time, 8 clocks          80 s            64 s            82 s
==========================  ==============  ==============  ==============

4. Budget
---------

A loop run starts with the supply ramp and 200 ns of reset, about 14
clocks, and the settling clocks count from the first clk0 edge after the
release. The table below gives the clocks of every loop run in the sign-off
run.

===============  =====================  ==========================  =======
Bench            Runs                   Clocks each after reset     Clocks
===============  =====================  ==========================  =======
stability        typ, slow, fast        32 settling, 256 recorded   864
comp             typ, slow, fast        8 settling, 5 settings      264
                                        of 16
comp mismatch    three samples at typ   8 settling, 2 settings      120
                                        of 16
sine             typ                    16 settling, 128 recorded   144
===============  =====================  ==========================  =======

Against the sign-off run of commit eb41f22, the comp runs settle for 8
clocks instead of 16 and the sine run for 16 instead of 32. In the
stability runs of that commit both integrators stayed inside half of their
swing from clock 8 at typ and clock 0 at slow (settled_clock; at fast the
figure marks a late peak of the bit pattern at clock 285), and the charge
through Rc does not wait for the integrators. The sine record
is 128 clocks instead of 160, which the function_typ row of 40 dB allows
(the filter and its figures are in the sine bench's header). Together they
remove 120 loop clocks, about 13 CPU minutes on this machine.

Each run also holds about 14 clocks of reset and the delay probe of eight
periods of the quantizer path (Section 3), and the stability bench sweeps
both integrators at DC for their linear swing and runs the block benches
and the loop model. The model bench runs the delay probe and the block
benches once a corner and four model records of 2^16 clocks.

The table below gives the CPU time of every loop run in the sign-off run of
commit 5f9b1e9 (`.ci/run` on a clean clone with an empty HOME, restricted
to two cores by `taskset -c 0,1`, two runs at a time, nothing else running
on the machine, printed by scripts/run_cost.py), and in that of commit
eb41f22 before it (eight cores, eight runs at a time). It includes the
delay probe, the swing sweeps and, for stability, the block runs and the
model.

=======================  ==================  ==================  ==================
Bench                    typ (s)             slow (s)            fast (s)
=======================  ==================  ==================  ==================
stability                3126 (was 3085)     2417 (was 2865)     3089 (was 3277)
comp                     1103 (was 1314)     867 (was 1206)      1006 (was 1418)
comp mismatch samples    506, 502, 502
                         (were 649, 795,
                         697)
sine                     1929 (was 2193)
model                    207 (was 177)       214 (was 180)       202 (was 183)
=======================  ==================  ==================  ==================

The loop runs took 15047 CPU seconds (251 minutes): stability 8632,
comp 2976, the comp mismatch samples 1510 and sine 1929. The model
benches took 623 s and the model bench of the planted fault 446 more, and
every bench run together 16666 s (278 minutes), against the 200 minutes
budgeted. The block benches, the rtl and flow benches and the other faults
took about 10 minutes together.

The stability runs alone, whose 288 clocks at each corner the
specification sets, took 144 CPU minutes. Run alone on the idle machine,
the pilot costs 6.26 CPU seconds a clock (Section 2); with two runs at a
time on two cores a clock cost about 10 (the stability run at typ took
3126 s for its 302 clocks, its probe and its block runs). At that rate the
loop clocks of CI (about 1530, and 16 delay probes of 11 periods of the
quantizer path) take about 250 CPU minutes. A total of 200 would leave
them about 173, 31 % less CPU a clock. The time steps are set by the
edges of the period and not by the cap (Section 1), so that saving would
need fewer transistors in the loop: eld_ctrl holds 342 of the 575, 264 of
them in eight kit flip-flops of 32 and 34 transistors.

5. Two-core run
---------------

`.ci/run` of commit 5f9b1e9 on a clean clone with an empty HOME, under
`taskset -c 0,1` on this machine with nothing else running, passed: the
build, the unit tests, signoff/int1.toml (SIGNOFF PASS) and
signoff/meitrak.toml (SIGNOFF OPEN, 32 of 34 spec items, 3 of 3 faults
caught, the two open items in the pending list). It took 144 minutes of
wall time (2:24:07) and 280 CPU minutes (278.6 user and 1.2 system, from
`times` and GNU time), against 100 and 200 budgeted. The stability run at
typ started 8 minutes into the run and the last comp mismatch sample
ended after 135, so two loop runs shared the two cores for most of the
run.

The figures of every row equal those of the eight-core run of commit
eb41f22, but for the comp bench, whose stimulus changed, and the sine
bench, whose record is shorter (the comparison of the two report files of
signoff, item by item).

Earlier two-core runs took 5890 s (98 minutes, commit 20ac4ea) and 3812 s (64
minutes, commit 5d6c047, schematic int1). A two-core run of commit a0276ab
was stopped after 56 minutes with other simulations on the machine. The
item stays in the pending list with the figures above.
