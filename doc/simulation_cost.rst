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
(doc/failures/loop-transient-stops.rst).

2. Pilot
--------

The pilot bench runs the whole loop on transistors for 20 clocks after the
reset at dsel = 16 with zero input, and counts the time points of the
transient and the CPU time of ngspice. The sign-off run leaves it out,
because no row names it. `make blocks` runs it with the other design
benches at typ, slow and fast.

PILOT_TABLE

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

CPU_TABLE

TWO_CORE
