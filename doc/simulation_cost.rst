.. ==========================================================================
.. simulation_cost.rst  Time steps and CPU time of whole-loop runs
.. ==========================================================================

Simulation cost of the whole loop
=================================

1. Pilot
--------

The pilot bench (benches/pilot.py) runs the whole loop on transistors for
20 clocks after reset at dsel = 16 with zero input, and counts the time
points of the transient and the CPU time of ngspice. It runs at every corner
in the sign-off run. The figures below come from one pilot run at the
typical corner (schematic, `signoff sim` of the pilot bench with Gear
integration and trtol = 30, the setting that the loop benches use).

================================  =========
Figure                            typ
================================  =========
MOS transistors in the loop       474
time steps per Ts                 233
CPU seconds per clock             6.3
CPU microseconds per transistor   57
and time step
================================  =========

The table below counts the transistors of each block in the same run.

============  ===========
Block         Transistors
============  ===========
eld_ctrl      294
delay_line    58
eld_comp      40
int1          19
int2          19
comparator    19
eld_bias      13
dac           12
============  ===========

2. Integration method
---------------------

Earlier pilot runs at typ compared settings of the transient. The default
trapezoidal rule with a 20 ps step cap took 833 steps per Ts. With the cap
lifted it took 263, and with trtol = 15 it took 192 at the same tau_d within
0.5 %. A reltol of 2e-3 took 90 steps but moved tau_d by 6 %, so it was not
used. Two 100-clock loop runs with the trapezoidal rule stopped on a too
small time step, also after local decoupling was added to vdd, vrefp and
vrefn. Gear integration ran through, at 311 steps per Ts with trtol = 15 and
233 with trtol = 30, with the same tau_d within 0.1 %. The loop benches use
Gear with trtol = 30 and repeat a run once at reltol = 1e-4 if it stops.

3. Budget
---------

In the sign-off run of commit caa8a4a, most loop runs stopped once on a too
small time step (ngspice named vdd, and an OSDI debug line named the rppd
nulling resistor of int1) and were repeated on a shifted time grid. A
stability run then cost 62 to 64 CPU minutes and a comp run about 55,
against 25 minutes in the plan, and the slow comp run stopped on both
tries. The cause is not found yet and stands in the pending list. The delay
probe, which ran 90 clocks of the loop in that run, now runs 21 clocks of
the quantizer path alone in about 2.4 CPU minutes. Without the repeats, a
stability run is about 288 clocks at 6.3 s, 30 CPU minutes, and the loop
benches together (stability at three corners, comp at three corners and
three mismatch samples, sine at typ) about 260 CPU minutes, against a plan
of 180. The CPU time of every loop run is printed as its cpu_s figure. The
transistor count is over the plan because the kit flip-flops in eld_ctrl
take 294 of the 474 transistors.
