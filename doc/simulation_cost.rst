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

The decks below were rerun by hand with ngspice's `rusage all`, from the
folders of the two-core sign-off run of commit 5f9b1e9, each alone on one
core unless said otherwise (commit e73995a has the same circuit). A period
here is Ts of simulated time from t = 0, the supply ramp and the reset
included.

* The stability deck at typ, whole (303.3 periods): 2310 CPU seconds, 7.6 a
  period, against about 2940 s of the deck's wall time in the sign-off run,
  where two runs shared two cores. It took 91537 accepted and 22000
  rejected time points and 482810 Newton iterations, 5.3 an accepted point.
  The accepted points equal the rows of the sign-off run's data file.
* The same deck cut at 850 ns (54.4 periods): 352 s, 6.5 a period, 4.9
  iterations an accepted point and 17 % of the points rejected. The pilot
  deck cut at 850 ns took 361 s, so the pilot's cost a clock holds for the
  start of a loop run, and the stability run's later periods cost about
  20 % more (7.9 s each).
* The pilot deck cut at 350 ns (the reset and 8 clocks) with itl4 = 20 and
  with itl4 = 40 took the same 23444 iterations and 797 rejected of 6270
  points as with the default, so no point fails Newton: the rejected points
  are rejected on truncation error.
* `perf record` of the pilot deck cut at 260 ns (supply ramp, reset and two
  clocks): 58 % of the CPU time in the kit's PSP model (psp103.osdi), 16 %
  in the maths library (libm), 21 % in ngspice itself (load, KLU and
  the step control) and 1.3 % in the resistor model. The loop's cost is the
  number of transistors times their evaluations.
* The speed of this machine changes within the hour. The pilot deck cut at
  350 ns took 156 s at 03:55 and 110 s at 04:16 the same night, with
  nothing else of this project running. Two runs of the deck cut at 260 ns
  on cores 0 and 1 at the same time took 82 and 84 s, against 86 s alone on
  core 0, so two runs on two cores do not slow each other. The same deck
  took 114 s on core 2 at 05:36, while the sign-off run of commit e73995a
  used cores 0 and 1. The stability deck's 2940 s in the sign-off run of
  commit 5f9b1e9 against 2310 s here is the machine's speed at the time.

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

Commits e73995a to 0ce85f7 did not run a deck that had already run in the
same sign-off run, and copied its log and data from the run's folder
instead. A bench's figures then depended on which bench ran first, and a
bench run alone took another path, so the copies were removed again: every
bench runs every deck that it reads, and the model, stability, comp and
sine benches each run their own delay probe, and the stability and sine
benches their own block runs of the loop model.

The table below gives the CPU time of every loop run in the sign-off run of
commit e73995a (`.ci/run` on a clean clone with an empty HOME, restricted
to two cores by `taskset -c 0,1`, two runs at a time, nothing else of this
project running but the speed samples of Section 5, printed by
scripts/run_cost.py), and in that of commit 5f9b1e9 before it (the same
way, with no copied runs). It includes the delay probe, the swing sweeps
and, for stability, the block runs and the model. In the run of commit
e73995a the model bench ran first at each corner, and the stability, comp
and sine benches copied its probe, seven probes in all; the stability bench
also copied its swing sweeps and block runs, three sets in all.

=======================  ==================  ==================  ==================
Bench                    typ (s)             slow (s)            fast (s)
=======================  ==================  ==================  ==================
stability                3144 (was 3126)     2977 (was 2417)     3563 (was 3089)
comp                     1245 (was 1103)     917 (was 867)       977 (was 1006)
comp mismatch samples    523, 536, 524
                         (were 506, 502,
                         502)
sine                     1527 (was 1929)
model                    132 (was 207)       139 (was 214)       136 (was 202)
=======================  ==================  ==================  ==================

The loop runs took 15932 CPU seconds (266 minutes): stability 9684, comp
3139, the comp mismatch samples 1582 and sine 1527. The model benches took
406 s and the model bench of the planted fault 425 more, and every bench
run together 17330 s (289 minutes), against the 200 minutes budgeted. The
block benches, the rtl and flow benches and the other faults took about 9
minutes together.

The copies removed seven probes of about 60 to 100 s each and three sets
of swing sweeps and block runs of about a minute each, 10 to 15 CPU
minutes at the speed of the run of commit 5f9b1e9. Yet most benches took
longer than there, because the machine ran slower for most of this run
(Section 5): the speed of the machine, not the content of the run, decides
whether CI meets its budget.

The stability runs, whose 288 clocks at each corner the specification
sets, took 161 CPU minutes here and 144 in the run of commit 5f9b1e9. Run
alone at a fast hour of the machine, the stability deck at typ costs 7.6
CPU seconds a period (Section 2). At that speed the loop periods of CI
(about 1530 with the reset, 906 of them in the stability runs) and nine
probes would take about 203 CPU minutes, and the model, fault and block
benches about 23 more (their times in this run). A total of 200 for the
whole of CI would need about 13 % less CPU a period even then. The time
steps are set by the edges of the period and not by the cap (Section 1),
no time point fails Newton, and 58 % of the CPU time is spent in the kit's
transistor model and 16 % in the maths library (Section 2), so that saving
would need fewer transistors in the loop: eld_ctrl holds 342 of the 575,
264 of them in eight kit flip-flops of 32 and 34 transistors, which the
specification sets as the synthesised logic on transistors.

5. Two-core run
---------------

`.ci/run` of commit e73995a on a clean clone with an empty HOME, under
`taskset -c 0,1` on this machine, passed: the build, the unit tests,
signoff/int1.toml (SIGNOFF PASS) and signoff/meitrak.toml (SIGNOFF OPEN,
32 of 34 spec items, 3 of 3 faults caught, the two open items in the
pending list). It took 150 minutes of wall time (2:29:40) and 291 CPU
minutes (289.4 user and 1.2 system, from `times` and GNU time), against
100 and 200 budgeted. Every item and figure of signoff's report file equals
that of the run of commit 5f9b1e9 (compared item by item), so the copied
runs changed no result.

During the run, the pilot deck cut at 260 ns (Section 2) ran alone on
core 2 (05:36) and then on core 4 every ten minutes or so as a sample of
the machine's speed; it took 86 s on core 0 at 04:00, before the run.

=========  ======
Start      CPU s
=========  ======
05:36      114
06:08      106
06:17      128
06:28      102
06:37      109
06:47      78
06:56      71
07:06      68
=========  ======

The run started at 04:45. The same deck took between 68 and 128 s within
one hour, so the CPU time of a run on this machine can differ by a factor
of about 1.9 with the hour. Scaled from the mean of the samples (97 s)
to the fastest, this run would have taken about 200 CPU minutes, and to
the slowest about 380.

`.ci/run` of commit 5f9b1e9 earlier the same night, the same way and without the
copied runs, passed in 144 minutes (2:24:07) with 280 CPU minutes; its
stability run at typ started 8 minutes into the run and the last comp
mismatch sample ended after 135, so two loop runs shared the two cores for
most of the run.

Earlier two-core runs took 5890 s (98 minutes, commit 20ac4ea) and 3812 s (64
minutes, commit 5d6c047, schematic int1). A two-core run of commit a0276ab
was stopped after 56 minutes with other simulations on the machine. The
item stays in the pending list with the figures above.

6. Eight-core run of this revision
----------------------------------

`.ci/run` of commit cc2aa63 on a clean clone with an empty HOME, on all
eight cores, took 58 minutes of wall time (58:28) and 263 CPU minutes
(15704 s user and 57 s system, GNU time). Two stability runs at fast
outside CI (`make dc-runs`) shared the machine at the lowest priority for
its first 37 minutes. Every bench ran every deck that it reads, so each
loop bench ran its own delay probe, and the stability and sine benches
their own block runs of the loop model. The pilot deck cut at four clocks
took 98.9 CPU seconds at 08:49, before the sign-off runs, and 69.1 at
09:46, after them (`make speed-sample`).

The table below gives the CPU seconds of the loop runs, printed by
scripts/run_cost.py. The three comp mismatch samples ran at typ, and are
given in the order of their seeds. startup_loop is the whole loop after a
1 us supply ramp, 200 ns of reset and 48 clocks, with its own delay probe.

=======================  =======  =======  =======
Bench                    typ      slow     fast
=======================  =======  =======  =======
stability                2519     2376     2708
comp                     974      874      1013
comp mismatch samples    499      502      497
sine                     1444
startup_loop             662
model                    168      179      172
=======================  =======  =======  =======

The bench runs together, CPU seconds of the command benches and wall
seconds of the decks, the faults included, came to 15553 s (259 minutes).
The run of commit 8dc49ca before it took 285 CPU minutes with speed samples
of 87.8 and 101.7 s. The two-core budget was not run again, and its item
stays in the pending list.
