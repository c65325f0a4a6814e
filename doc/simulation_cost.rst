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

The table below counts the transistors of each block in the same run.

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
comp             typ, slow, fast        16 settling, 5 settings     408
                                        of 24
comp mismatch    three samples at typ   16 settling, 2 settings     192
                                        of 24
sine             typ                    32 settling, 160 recorded   192
===============  =====================  ==========================  =======

Each run also holds about 14 clocks of reset and a delay probe of 21 clocks
of the quantizer path alone, and the stability bench sweeps both
integrators at DC for their linear swing.

The table below gives the CPU time of every loop run in the sign-off run of
commit 20ac4ea (`.ci/run` on a clean clone, restricted to two cores, int1
extracted with the load gate switches), and of commit 49e3a73 before it
(eight cores, two other simulations sharing the machine). It includes the
delay probe and, for stability, the swing sweeps.

=======================  ==================  ==================  ==================
Bench                    typ (s)             slow (s)            fast (s)
=======================  ==================  ==================  ==================
stability                1616 (was 1664)     1553 (was 1520)     1902 (was 1794)
comp                     1012 (was 888)      998 (was 805)       1217 (was 949)
comp mismatch samples    642, 670, 673
                         (were 476, 510,
                         494)
sine                     1058 (was 1137)
=======================  ==================  ==================  ==================

The loop runs took 11340 CPU seconds (189 minutes) in all, against 10235
before, and the longest run 32 minutes, within the budget of 200 minutes in
all and 60 for one run. The comp runs took 14 to 35 % more CPU time than in
the eight-core run, while stability and sine moved by 7 % or less. The
circuit gained only four switches and two resistors, and the cause of the
difference in the comp runs was not looked into. Joining the fingers of the
extracted int1 keeps the cost down (int1 layout datasheet, Section 5).

5. Two-core run
---------------

The `.ci/run` of commit 20ac4ea on a clean clone with an empty HOME,
restricted to two cores by `taskset -c 0,1`, finished in 5890 s (98
minutes) with exit status 0, against the 110 minutes aimed at and the 120
that CI has. No other simulation ran on the machine during the loop runs.
signoff/int1.toml ended in SIGNOFF PASS and signoff/meitrak.toml in SIGNOFF
OPEN with 21 of 28 items met, every open item on the pending list. The lock
check had no shared folder beside that clone and was not applicable there.

The earlier two-core run, of commit 5d6c047 with a schematic int1, took
3812 s (64 minutes).
