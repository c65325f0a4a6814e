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

3. Budget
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
commit 49e3a73 (`.ci/run` on a clean clone on eight cores, int1 extracted,
with two other simulations sharing the machine), and of commit 5d6c047
before it (two cores, schematic int1). It includes the delay probe and, for
stability, the swing sweeps.

=======================  ==================  ==================  ==================
Bench                    typ (s)             slow (s)            fast (s)
=======================  ==================  ==================  ==================
stability                1664 (was 1271)     1520 (was 1134)     1794 (was 1243)
comp                     888 (was 641)       805 (was 577)       949 (was 674)
comp mismatch samples    476, 510, 494
                         (were 356, 353,
                         350)
sine                     1137 (was 893)
=======================  ==================  ==================  ==================

The loop runs took 10235 CPU seconds (171 minutes) in all, against 7492
before, and the longest run 30 minutes, within the budget of 200 minutes in
all and 60 for one run. Each run took 27 to 44 % more CPU time than
before, with the extracted int1 and the larger devices of ota1 and ota2.
The two runs shared their machines differently, so the ratio is not a clean
measure of the circuit alone. Joining the fingers of the extracted int1
kept the increase down (int1 layout datasheet, Section 5).

4. Two-core run
---------------

The `.ci/run` of commit 5d6c047 on a clean clone with an empty HOME,
restricted to two cores by `taskset -c 0,1`, finished in 3812 s (64
minutes) with exit status 0. Other simulations shared the machine on the
remaining cores. It ended in SIGNOFF OPEN with every failure on the pending
list. The lock check had no shared folder beside that clone and was not
applicable there.

The run of commit 49e3a73 was made on eight cores only and took 1991 s. It
was not repeated on two cores. Scaled by its loop CPU time, the two-core run
would take about 64 x 10235 / 7492 = 87 minutes, plus the int1
configuration (under a minute) and the Miller fault (three short ota1
runs), which is under the 110 minutes aimed at but has not been measured.
