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
commit eb41f22 (`.ci/run` on a clean clone with an empty HOME, on the
eight cores of the machine, eight runs at a time, printed by
scripts/run_cost.py), and of commit 20ac4ea before it (two cores). It
includes the delay probe, the swing sweeps and, for stability, the block
runs and the model.

=======================  ==================  ==================  ==================
Bench                    typ (s)             slow (s)            fast (s)
=======================  ==================  ==================  ==================
stability                3085 (was 1616)     2865 (was 1553)     3277 (was 1902)
comp                     1314 (was 1012)     1206 (was 998)      1418 (was 1217)
comp mismatch samples    649, 795, 697
                         (were 642, 670,
                         673)
sine                     2193 (was 1058)
model                    177                 180                 183
=======================  ==================  ==================  ==================

The loop runs took 17499 CPU seconds (292 minutes), the model benches 540
and the model bench of the planted fault 399 more, and every bench run
together 19100 seconds (318 minutes), against the 200 minutes budgeted.
The block benches, the rtl and flow benches and the other faults took less
than 15 minutes together. `.ci/run` took 60 minutes on the eight cores,
with 320 CPU minutes for everything that it ran. The longest run was the
stability bench at fast, 55 minutes.

The comp runs hold 96 clocks against 136 before, and the stability runs
the same 288 clocks, yet every loop run took more CPU time than in the run
of commit 20ac4ea, stability and sine about twice as much. The pilot bench
of the landed tree of commit 76152f2 gave 8.4 CPU seconds a clock on this
machine in this session, with other simulations running, against 3.0 in
the pilot of commit 1214600 (Section 2), so much of the difference is the
machine, and the design review (DR28) found the same run to differ twofold
between machines of this kind. The share of the new comparator was not
separated, and the cost of these runs on a machine of the faster kind was
not measured.

5. Two-core run
---------------

A `.ci/run` of commit a0276ab on a clean clone with an empty HOME,
restricted to two cores by `taskset -c 0,1`, was stopped after 56 minutes,
because it would not have finished within the session that made this
landing. Other simulations ran on the remaining six cores during it. By
then it had passed the build, the unit tests and signoff/int1.toml, run
the model bench at the three corners (129 to 144 CPU seconds each) and the
sine bench (2041 CPU seconds, against 1058 in the two-core run of commit
20ac4ea), and its stability run at typ had used 50 CPU minutes without
finishing, against 27 minutes for the whole bench in that run.

In the same session the pilot bench read 7.5 CPU seconds a clock at typ,
and 8.4 on the landed tree of commit 76152f2, each with other simulations
on the machine, against 3.0 in the pilot of commit 1214600 (Section 2).
This machine was therefore of the slower kind that the design review found
(about twice the CPU seconds of the same run), or slowed by the other runs,
which was not separated. The two-core wall time of this landing was not
measured, and the item is in the pending list. The eight-core sign-off run
of commit eb41f22 is in Section 4.

The earlier two-core runs took 5890 s (98 minutes, commit 20ac4ea) and
3812 s (64 minutes, commit 5d6c047, schematic int1).
