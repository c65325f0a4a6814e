.. ==========================================================================
.. design_review.rst  Findings against the plan and what covers them
.. ==========================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before any circuit was drawn, and the first landing
was reviewed again (DR14 to DR26), the corners landing once more (DR27
to DR35), and the model, logic and flow landing after it (DR36 to DR40),
and two faults were found on that landing's tree (DR41 and DR42). Each finding below was shown with a
worked case, and revisions 2 and 4 of the architecture carry the fixes. The table gives the failing case in short, its severity, the fix, the
test or run that covers it, and its state in this landing.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 24 20 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - DR1
     - serious
     - Dump into an int2 virtual ground of 2.4 kOhm with Cc = 2 pF leaves 27 %
       of the charge at the next clk0 edge (tau_d = 0.5 Ts).
     - C2 = 2 pF, Cc = 0.2 pF, Cc (Rc + R_on + Z_vg) at most 1.25 ns.
     - comp bench: charge left at the next clk0 edge and charge per
       transition, inside the loop.
     - see 2
   * - DR2
     - serious
     - Cc charged through a resistor stores 3.3 mV at 0.1 Ts, below the
       virtual-ground ripple, so the delivered charge has the wrong sign.
     - Steered current sources of 2 I_DAC2 from a replica of R_dac2/2.
     - comp bench at 0.1 Ts by category; replica bench for the new
       amplifier.
     - see 2
   * - DR3
     - serious
     - k2/k1 = 1.5 loses damping at the fast corner (R C = 0.82).
     - k2/k1 = 2.0 with C1 = 6 pF.
     - int1_swing and int2_swing at every corner; the model's sndr.
     - see 2
   * - DR4
     - serious
     - Window opened by a falling and closed by a rising NAND3 edge is
       120 to 200 ps short, 8 to 13 % of the charge at 0.1 Ts.
     - Matched start and stop paths, hand-placed cells, start from the
       comparator clock and stop from the DAC2 driver input.
     - comp bench at 0.1 Ts at every corner; ctrl bench (T2 - T1).
     - see 2
   * - DR5
     - serious
     - Races at the period boundary: a level clear loses transitions,
       and RST2 recovery has 6 to 35 ps of margin.
     - MD in its own latch cleared by the clk0 edge, window and transition
       flip-flops cleared during RST2, window clocked 0.3 ns after RST2.
     - ctrl bench with the patterns 0000, 0011 and 0101; comp bench by
       category.
     - see 2
   * - DR6
     - serious
     - Comparator regeneration time moves the DAC edge from period to
       period, an error that is not noise-shaped.
     - Retiming flip-flop on clkd launches dout.
     - stability bench prints the spread of tau_d.
     - see 2
   * - DR7
     - serious
     - Kit flip-flops make the loop 430 to 600 transistors and CI too long
       on 2 cores.
     - About 450 transistors, dsel stepped inside one comp run.
     - 20-clock pilot (Section 3) and the CPU time that each loop bench
       prints.
     - see 2
   * - DR8
     - moderate
     - A halved Miller capacitor leaves the model's sndr unchanged.
     - That fault is caught by ota1_pm; the Sp/Sn swap moves sndr.
     - The planted faults.
     - see 5
   * - DR9
     - moderate
     - A comp bench without DAC and int1 cannot see tau_d or the
       virtual-ground movement.
     - The comp bench is the whole loop.
     - comp bench.
     - see 2
   * - DR10
     - moderate
     - The charge budget summed to exactly 10 % and left out the RST3
       residue and the passive corners.
     - Budget at every corner and both ends of tau_d with 2.2 % reserve.
     - comp bench at every corner.
     - see 2
   * - DR11
     - moderate
     - The int2 and Cc noise line was too small, and .noise cannot show
       the kT/C of Cc.
     - 5 uVrms line; the model adds sqrt(kT Cc) per transition.
     - noise bench; the model's noise sources.
     - see 5
   * - DR12
     - moderate
     - The uncompensated loop was claimed unstable from 0.3 Ts, but a
       1-bit run stays bounded and loses 11 dB.
     - Behavioural figures stated instead.
     - The model's tau_d sweep with and without compensation.
     - see 5
   * - DR13
     - serious
     - Window edges are matched on the synthesised netlist only. A buffer
       that routing adds on the window-end path (100 ps at 0.1 Ts) adds
       6.4 % to the charge error, and the flow rows check no skew.
     - The flow must report routed T2 - T1 at the slow and fast corners
       and fail above 60 ps, or the comp bench must run on the routed
       netlist with its wire capacitances.
     - flow bench (window_skew_ps, project row flow_window_skew).
     - see 5

   * - DR14
     - serious
     - charge_error_pct pooled the settings per category, so a setting
       at -15.8 % read as 9.05 %.
     - The figure is the largest absolute mean error over every setting
       and category.
     - comp bench; unit tests of the worst pick.
     - see 3
   * - DR15
     - serious
     - The charge is short by a fixed time, because the window stops on
       dout and the DAC2 output crosses 166 ps later.
     - Stop the window on an edge that follows the DAC2 switching, trim
       the source ratio.
     - comp bench at every corner; fit of t_off and g as a diagnostic.
     - see 4
   * - DR16
     - serious
     - The loop started from an operating point at vdd = 0 with the
       references up, and its integrators took about 40 clocks to recover
       from power-up.
     - Reset switches across C1 and C2, references and bias ramped with
       vdd, rst_n released after the bias settles, clocks counted from
       the release.
     - stability bench (settled_clock, int1_swing at fast); startup bench.
     - see 3 and 4; startup_settle and reset_hold_int1 are project rows
   * - DR17
     - serious
     - Whole-loop transients stopped with a time step too small at vdd.
     - Maximum step in every loop transient, no repeat.
     - Every loop bench finishes on its first try in the sign-off run.
     - see 3
   * - DR18
     - serious
     - The noise row had 5.5 % margin at fast before extraction.
     - Size ota1's input stage and load for noise.
     - noise bench.
     - see 4
   * - DR19
     - moderate
     - The block benches loaded the int2 summing nodes with a stand-in
       for eld_comp.
     - Load them with eld_comp itself.
     - ota1, ota2, cmfb and noise benches.
     - see 4
   * - DR20
     - moderate
     - The shortest delay setting at slow is 0.115 Ts.
     - Shorten the fixed part of the delay path.
     - delay probe at slow.
     - open, three attempts (see 4), listed in the pending list
   * - DR21
     - moderate
     - residue_pct and the charge in quiet periods disagree.
     - Check the estimate against a known exponential.
     - unit test; comp bench.
     - see 3
   * - DR22
     - moderate
     - Loop runs cost 9 CPU seconds a clock, over the plan.
     - Compare KLU with SPARSE and keep the cheaper robust setting.
     - cpu_s of every loop bench.
     - see 3
   * - DR23
     - serious
     - CI did not fit 120 minutes on 2 cores.
     - Capped step, bias settled in 200 ns, shorter sine record, two
       settings in the comp mismatch samples.
     - cpu_s of every loop bench; the two-core run in the simulation cost
       document.
     - see 3
   * - DR24
     - serious
     - A copy of the DAC2 switch on the stop path swings only from vrefn
       to vrefp and does not track.
     - Full-swing DAC2 gate buffer and a matched buffer on the stop path.
     - comp bench; ctrl bench T2 - T1.
     - see 4
   * - DR25
     - serious
     - The fit of t_off and g is ill-posed, and ota2's offset adds a
       charge of one sign after a repeat.
     - t_off and g as diagnostics only; ota2's pair sized for 0.5 mV.
     - comp bench per category and setting; mismatch samples.
     - see 4
   * - DR26
     - moderate
     - rst_n, asynchronous to clk, could give a short first clk0 period,
       and the reset state differed from the plan.
     - The release of rst_n is synchronised to clk in eld_ctrl; the C1
       reset switch holds int1 within 10 mV at slow.
     - ctrl bench; startup bench.
     - see 3
   * - DR27
     - serious
     - The flow's timing as planned checks the RST2 release into
       window_ff as removal against the same edge and misses the recovery
       that matters; rise_ff and fall_ff are not clocked at all.
     - Constraints of architecture Section 5.2 with DR34's corrections,
       every exception with its reason, no blanket false path.
     - flow bench (recovery_slack_ns, project row flow_recovery;
       flow_setup, flow_hold).
     - see 5
   * - DR28
     - serious
     - CI on two cores no longer fits once the model, logic bench and
       flow land.
     - Delay probe of 8 periods, comp settings of 16 clocks, model bench
       with each block run once, and a deck that repeats within a
       sign-off run copied, not run again; CI prints the CPU seconds of
       every run.
     - `.ci/run` under `taskset -c 0,1`; the simulation cost document.
     - open, in the pending list (ci-two-cores); see 5
   * - DR29
     - moderate
     - Icarus 13 rejects the kit's whole cell file, and its cells have
       zero delay.
     - Only the instantiated cells, copied from the kit at build time;
       the bench states what a zero-delay run cannot check.
     - rtl bench (logic_bench, logic_reset).
     - see 5
   * - DR30
     - serious
     - ota1's UGF and phase margin miss at the crossing corners, because
       its gm follows the mobility.
     - Hold ota1's gm over temperature (constant-gm bias or tracking
       nulling resistor).
     - crossing table with ten ota1 samples.
     - see 6; open, in the pending list (crossings-ota1-margin)
   * - DR31
     - moderate
     - The compensation current has little room for mismatch, and the
       compensation block bench disagrees with the loop at ff, 1.08 V,
       100 C.
     - Mirrors sized for 1 % per current; the bench or block mended.
     - compensation block bench with 30 samples; comp_charge_mismatch.
     - see 6
   * - DR32
     - serious
     - int1's swing at fast has no lasting margin.
     - More linear range of ota1 or a smaller int1 state.
     - stability bench at fast and two more DC runs.
     - see 6; open, in the pending list (int1-swing-fast)
   * - DR33
     - serious
     - The comp bench's slow sine leaves categories of transition
       unjudged, without a word.
     - A stimulus that crosses zero within each setting, and a count
       of the categories short of the rule.
     - comp bench (project rows comp_categories and
       comp_categories_mismatch); unit tests of a setting without a
       category.
     - open, in the pending list (comp_categories and
       comp_categories_mismatch); see 5
   * - DR34
     - serious
     - The first corrected constraints still timed removal on the same
       edge, took rst2_n's latency through clk0, and checked cmp one
       period late; the charge budget summed to 11 %.
     - Architecture Section 5.2 as now written.
     - flow bench.
     - see 5
   * - DR35
     - moderate
     - The drawn int1 is not symmetric between its halves.
     - Mirror-image halves with matched differential routes.
     - extracted pair capacitances; supply rejection of int1.
     - see 6
   * - DR36
     - serious
     - Benches copied each other's runs within one sign-off run, so a
       figure depended on which bench ran first.
     - Every bench runs every deck that it reads.
     - unit tests of the ngspice runner; the sign-off log.
     - see 6
   * - DR37
     - serious
     - The model agreed with the transistors only on the weighted DC
       mean, while both of its integrator peaks were low.
     - The cause found by a period-by-period comparison and mended in
       the model; a second figure from the sine bench.
     - stability bench (project rows model_int1_peak and
       model_int2_peak); the sine bench's model SINAD.
     - see 6
   * - DR38
     - moderate
     - The model sweep plot had its own PNG encoder and font.
     - Drawn with matplotlib in scripts/plots.py.
     - the plot regenerated by its generator; unit tests of its reader.
     - see 6
   * - DR39
     - serious
     - The shortest loop delay at slow is 0.116 Ts, so the comp row
       never sees 0.1 Ts there.
     - A retiming that waits for the decision, or a faster decision
       with a DAC2 path to match (architecture Section 6.4).
     - delay probe and comp bench at every corner and crossing.
     - open, in the pending list (shortest-delay-slow)
   * - DR40
     - serious
     - The comp bench leaves categories unjudged at fast and in two of
       three mismatch samples.
     - A stimulus, setting length or order that gives every category.
     - comp_categories and comp_categories_mismatch.
     - open, in the pending list
   * - DR41
     - serious
     - After a slow supply ramp both integrators stay in reset with their
       input pairs off, and the loop converts 0.074 FS off.
     - Reset switches PMOS alone.
     - startup_ramp, reset_state and startup_loop rows.
     - met
   * - DR42
     - serious
     - With int2 held as in the loop, ota1 reads 53.2 dB at 1.08 V, 100 C.
     - Cross-coupled load on x1.
     - ota1 bench, ten samples at every crossing.
     - met; margins pending

2. State of the first landing
-----------------------------

The findings marked "see 2" have their test or run since the first landing. The
comp bench measures the charge per transition through Rc inside the whole
loop, per category (rise or fall, after a repeat or after a transition),
with the settings nearest 0.1 to 0.5 Ts in one run at every corner, and
prints the charge left at the next clk0 edge (residue_pct) and the charge in
periods without a transition (stray_pct). The stability bench prints both
integrator peaks against the linear swing measured at the same corner, and
the spread of tau_d over the run. The pilot bench records steps per Ts and
CPU seconds per clock, and every loop bench prints its CPU time (cpu_s).
The ctrl bench runs the synthesised control logic on transistors with the
patterns 0000, 0011 and 0101 and prints T2 - T1. The figures are in the
datasheet. The model and the planted faults are not built, so DR8, DR12
and the model half of DR3 and DR11 have no run yet and stand in the
pending list.

DR13 came from a later reading of the plan. It holds for this design,
because the comp bench simulates the synthesised netlist with estimated
wire loads only, and the flow rows judge route violations, setup and hold.
The flow is not built in this landing, so the rule is given here and the
item is in the pending list. The flow script must extract the routed delays
of the window start path (clk0 at the window flip-flop to up/dn) and the
window end path (dout/doutb to up/dn) at the slow and fast corners and fail
when they differ by more than 60 ps, or the comp bench must be run on the
routed netlist with its extracted wire capacitances.

For DR3, the stability bench at fast (single run on commit 05a37b1) gave
an int1 peak of 89.8 % of its linear swing. The peak falls in clocks 31 to
47, while the loop still recovers from power-up, and the later peaks stay
between 0.3 and 0.5 V against 0.66 V. The row is in the pending list with
the start-up item.

3. State after the reset and transient work
-------------------------------------------

The findings marked "see 3" have their fix and their run since the sign-off
run of commit 5d6c047.

DR16 and DR26. int1 and int2 have a transmission gate across each
integrating capacitor, held by rst_sync_n, the release of rst_n that
eld_ctrl takes on a clk edge. Every loop bench ramps vdd, vrefp, vrefn,
vcm and ibias from zero in 20 ns and releases rst_n 200 ns after the ramp,
and the settling clocks count from the first clk0 edge after the release.
The startup bench holds the reset and reports the last time at which any
bias node, common-mode output or integrator output leaves a 5 mV band, and
the differential output that the switches hold. The stability bench prints
the clock from which both integrators stay inside 50 % of their linear
swing (settled_clock). The ctrl bench runs the synchroniser with the rest
of the logic. The figures are in the datasheet.

DR17. Every loop transient caps its step at 100 ps and runs once. The stop
rate was measured on the loop itself at the fast corner over eight time
grids (failure note "Whole loop: transient stops on a too small time step"),
and in the sign-off run of commit 5d6c047 every loop bench finished on its
first try.

DR22 and DR23. The loop benches use KLU, which took about 5 % less CPU time
than SPARSE on the same points. The sine record is 160 clocks after 32
settling clocks, the nominal comp run has 16 settling clocks and five
settings of 24, and the comp mismatch samples run only the settings nearest
0.1 and 0.5 Ts. The CPU time of every loop run is printed by .ci/run and
summed in the README, and the two-core run is in the simulation cost
document.

DR14 and DR21 were also mended here, because the comp bench depends on
them. charge_error_pct is the largest absolute mean error over every
setting and every category, with unit tests of two settings in both orders
and of a setting without a transition. The charge left at the next clk0
edge is the current there times the median decay time constant of the dump,
per delivered charge, checked against a known exponential. The bench
prints its mean and its worst. In the sign-off run of commit 5d6c047 the
worst was at most 0.53 % in every run, in line with the charge found in
periods without a transition (0.15 to 0.53 %), where the three-point
estimate of the first landing had read up to 12.5 %. The tail is not a
single exponential, and its median decay constant read 0.35 to 4 ns over
the runs, so the figure is an upper estimate.

4. State of this landing
------------------------

The findings marked "see 4" have their fix and their run in this landing.
The figures of the sign-off run are in the datasheet.

DR15 and DR24. The DAC2 switch gates are driven by their own two-inverter
buffer (1u/2u, then 4u/8u) from dout and doutb. The dac cell holds an
identical copy of that buffer, loaded by dummy DAC2 switches that swing
between the references as the real ones do, and the copy's outputs
(stopr, stopf) clock the window stop flip-flops of eld_ctrl through one
sg13g2_dlygate4sd1_1 each. The delay cell makes up the time by which the
DAC2 output crosses after its gate edge, and the slower open path of the
window. The sources and sinks of eld_comp are 3.5 % wider than their
replicas. The ctrl bench measures the window against the DAC2 output
crossing and read T2 - T1 = +38.3, +26.2 and +39.7 ps at typ, slow and fast
(commits bf53d31 and 095595f, schematic). The comp bench prints t_off and g
from the fit of the five settings as diagnostics.

DR25. ota2's pair is 256u/1u and its loads 60u/1u. The length error of the
kit's mismatch model does not shrink with area, so the devices were
lengthened as well as widened. Ten mismatch samples of the ota2 bench gave
sigma(V_os) of 0.39, 0.37 and 0.43 mV at typ, slow and fast (commit 1c787e9,
schematic), against 0.41 to 0.43 mV from the kit's Pelgrom coefficients and
1.41 mV before. The pair's gate capacitance lowered the int2 loop UGF to
145, 158 and 121 MHz, with the Miller capacitor raised to 1.18 pF to hold
the phase margin. The failure note on the ota2 offset gives the attempts.

DR18 and DR19. The ota1, ota2, cmfb and noise benches load the int2
summing nodes with eld_comp, biased by eld_bias with md asserted, and take
the integrator bias from eld_bias as the loop does. The noise bench ranks
every device by its share of the input-referred noise power and prints the
five largest. ota1's input pair is 128u/0.7u, its loads 120u/1.5u, and the
CMFB trim devices have 3 kOhm of source resistance. The noise row is judged
on the drawn and extracted int1.

DR20. Three attempts are recorded in the failure note on the shortest
delay setting. A wider bypass ladder brought the shortest setting to
0.095 Ts at slow, but at typ and fast clkd then reached the retiming
flip-flop before the comparator decision at dsel = 0. A stronger kit
flip-flop and a wider DAC2 buffer reached 0.106 Ts on a path probe. The
line and the comparator slow down alike over the corners, and the kit's
flip-flops take 0.55 ns or more at slow, so 0.1 Ts needs a change of the
architecture (a faster retiming stage drawn as transistors, or a retiming
that waits for the decision). The shortest setting at slow stays near
0.116 Ts, and the item is in the pending list.

The resizing of ota1 for noise and of ota2 for offset slowed the
common-mode settling in reset to 403, 424 and 401 ns at typ, slow and fast
(commit 49e3a73), because the supply ramp leaves the OTA load gates high
and they came down only through their resistors. A reset switch from the
load gates to each side of the first stage, with 3 k in series in ota1,
brought the startup bench to 164, 124 and 152 ns (failure note on the OTA
load gates), and the project rows startup_settle (200 ns) and
reset_hold_int1 (10 mV) now judge it.

The first integrator is drawn by scripts/int1_layout.py and judged by the
configuration signoff/int1.toml (kind analog: DRC, LVS, extraction and the
noise row on int1 alone). Every bench of the models configuration
simulates the extracted int1. The planted faults of this landing are the
halved ota1 Miller capacitor (caught by ota1_pm) and a crossed drain in the
common-centroid input pair of the layout script (caught by LVS). The block
benches were also run at the crossing corners, and doc/crossings.rst gives
the results.

DR23. The sign-off run of commit 20ac4ea (`.ci/run` on a clean clone with
an empty HOME, restricted to two cores) took 98 minutes, and its loop runs
took 189 CPU minutes in all and at most 32 for one run (simulation cost
document).

5. State of the model, logic and flow landing
---------------------------------------------

The findings marked "see 5" have their fix and their run in this landing.
The figures come from the sign-off run named in the datasheet.

DR3, DR11 and DR12. The real-number model takes the OTA gains and loop
UGFs, the linear swings, the comparator's offset, hysteresis and decision
time, tau_d, the passives, the charge gain and dump time constant of the
compensation, and the int1 noise from block runs at the corner, and adds
sqrt(kT Cc) per transition. The model bench prints the SNDR at each corner
with the compensation on and off and at 0.1 and 0.55 Ts, and `make
model-sweeps` records the sweeps over tau_d and input level.

DR8. The planted fault that swaps Sp and Sn in eld_comp turns the sign of
the charge gain that the block run measures, and the model's sndr falls
below 64 dB. The halved Miller capacitor stays with ota1_pm.

DR13, DR27 and DR34. flow/constraints.sdc holds the constraints of
architecture Section 5.2, each exception with its reason. The flow bench
prints setup, hold and same-edge recovery slack at the slow and fast
Liberty corners with 5 % derate, and the change that placement and routing
make to the window's T2 - T1. The earliest clkd is the line delay of the
setting nearest 0.1 Ts, because shorter settings are not used.

DR28. The delay probe runs code 0 for two periods and each single section
for one, from the longest section down (simulation cost document,
Section 3), and the comp bench steps five settings of 16 clocks after 8
of settling. The sine bench records 128 clocks after 16. A larger step cap
and looser vntol and abstol were tried and not taken (simulation cost
document, Section 1). A deck that has already run in the same sign-off
run is copied, not run again, so the delay probe and the block runs of
the loop model run once a corner. Every bench run's CPU seconds and their
sum are printed by `.ci/run`. The two-core run of commit e73995a passed in
150 minutes with 291 CPU minutes, and that of commit 5f9b1e9 in 144
minutes with 280, against 100 and 200; the speed of the machine changed by
a factor of 1.9 within the hour (simulation cost document, Sections 4 and
5), so the finding stays open in the pending list.

DR29. The rtl bench copies the six kit cells that eld_ctrl instantiates,
and the primitive that they use, from the kit's Verilog at build time. It
states that window timing, skew and recovery are left to the transistor
benches and the flow. The planted fault that leaves RST2 out of the window
clear is caught by logic_bench.

DR33. The comp bench drives a square wave of +-0.45 FS, one cycle a
setting, and category_gaps counts the categories that a setting or the
sweep lacks. None of twelve stimuli, this one among them, gave every
category at every setting at every corner on transistors (failure note on
the comp bench categories), so comp_categories and
comp_categories_mismatch are in the pending list.

The model bench also found a memory of the last decision in the
comparator, 6.0 mV at fast, which cost the model 5 dB of SNDR there. The
comparator now buffers its StrongARM outputs into a NOR latch (failure note
on the comparator memory), and the project rows comparator_resolve and
comparator_memory judge its bench at every corner.

6. State after the margins and model work
-----------------------------------------

The findings marked "see 6" have their fix in that landing, and the
figures come from the sign-off run of commit 8dc49ca (README), the
crossing table of commit 680eac4 and the compensation block document of
the same commit.

DR30. ota1's reference is half from a constant-gm cell in eld_bias and
half fixed from ibias (failure note on the constant-gm bias). Every ota1
row now holds at every crossing corner nominal, and at four of five over
ten samples. One sample at ff, 1.32 V, 0 C reads 59.82 deg, and the
margins of 5 % of UGF, 2 degrees and 1 dB are not kept at ss, 1.08 V,
100 C (152.5 MHz, 55.56 dB) and ff, 1.32 V, 0 C. The cell alone keeps the
margins but costs the ota1 common-mode loop its margin at fast.

DR31. The compensation block bench judged each side alone, while the
loop sees half their difference; both Cc nodes take the same charge when
RST3 releases and MD closes (failure note on the block sides). Judged the
same way, the block and the loop agreed within 1.5 points at typ and slow
and 2.5 at fast. The replica loop closes through a PMOS copy into the
resistor, with the large NMOS mirrors outside it, and every current is
sized for 1 % or less (0.7 to 0.8 % measured at typ). Over 30 samples at
typ the block reads a mean of 1.94 % and a sigma of 0.51 %, and at every
crossing corner 3.0 % or less (doc/comp_mismatch.rst). The loop's
systematic error is 2.42, 4.00 and 3.80 % at typ, slow and fast. The new
replica loop reads 56.5 deg at ff, 1.32 V, 0 C, and three attempts to add
margin cost the start-up at slow (failure note on the replica loop
margin).

DR32. C1 is 8.4 pF and R2 30 kOhm, 1.4 times either way, which scales the
int1 state down at the same coefficients. The stability bench now sweeps
the linear swing with the bias that the loop gives ota1, which reads
+-0.42 V at fast instead of +-0.61 V, and the int1 peak at fast read
69.3 %, within the row's 80 % but not the 60 % of the architecture.

DR35. The int1 layout is drawn as two mirror-image halves with the paired
nets routed alike, and the extracted wiring capacitance of sp/sn, x1p/x1n
and outp/outn agrees within 0.04 % (`make layout`). The ota1 bench prints
the supply rejection of int1 at 100 kHz: -124.8 dB nominal at typ, and
-46.2 to -81.6 dB over ten mismatch samples.

DR36. meitrak/bench.py runs every deck that it is given. The hashes, the
stored runs and their tests are removed, and the unit tests of the runner
now check that the same deck in two benches runs twice.

DR37. The model's output now carries the bump that a step of summing
current makes before the OTA answers, measured at each corner on the
loaded integrator (failure note on the model's integrator peaks). The
model's peaks agree with the transistors' within 0.4 and 0.9 points at
typ, 3.5 and 1.4 at slow and 1.0 and 2.0 at fast, where they read 6 to 7
points low before. The stability bench prints both differences, and no row
judges them yet, because int1 at slow is 0.5 points outside. The sine
bench runs the model on its own input and record: 47.4 dB against 48.6 dB
on transistors.

DR38. scripts/plots.py draws the model sweep plot with matplotlib, and
scripts/sweep_png.py is removed.
