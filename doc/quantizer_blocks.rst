.. ==========================================================================
.. quantizer_blocks.rst  Comparator, delay line, DAC switches, control logic
.. ==========================================================================

Quantizer, loop delay and control logic
=======================================

1. Design
---------

The comparator decides on the rising edge of clk0. The delay line delays
clk0 to clkd, and the retiming flip-flop in eld_ctrl launches the bit on
clkd, so the loop delay is set by the clock path and not by regeneration.
dout and doutb drive the DAC switches. The control logic opens a window on
the clk0 edge and closes it when the DAC2 switches turn, and the
compensation network steers its current into Cc while up or dn is asserted.

Every figure in this note comes from schematic simulation with estimated
wire loads, at the three locked corners (typ, slow and fast).

2. Comparator
-------------

The comparator is a StrongARM stage with an NMOS input pair, followed by
two equal inverters and a set-reset latch of two NOR gates. Both StrongARM
outputs are precharged high while clk is low, and the latch holds q and qb
through that half period. The inverters give the StrongARM outputs a load
that does not depend on the state of the latch, which would otherwise
leave a memory of the last decision. The table below lists its ports.

============  =========  ===================================================
Port          Direction  Function
============  =========  ===================================================
inp, inn      in         second integrator outputs, about 0.6 V common mode
clk           in         clk0, decision on the rising edge
q, qb         out        decision, q = 1 when inp > inn
vdd, vss      supply
============  =========  ===================================================

The comparator testbench drives 10 mV of alternating sign through 1 kOhm on
each input and loads q with a retiming flip-flop. The resolution time runs
from the 50% crossing of clk at the comparator to the 50% crossing of q,
worst over both signs. Kickback is the peak-to-peak differential disturbance
at the inputs over one period with a static input. The bench then decides
2 mV after 15 mV of either sign, and memory_cases counts the pairs of equal
small inputs that were decided differently.

====================  ======  ======  ======  =====
Figure                typ     slow    fast    Limit
====================  ======  ======  ======  =====
t_resolve_ns          0.294   0.502   0.188   0.6
kickback_mv           22.6    14.9    30.5
memory_cases          0       0       0
====================  ======  ======  ======  =====

The comparator has 23 transistors.

3. Delay line
-------------

Five sections of weight 1, 2, 4, 8 and 16 units are placed in series. Each
section is one inverter pair (two pairs for weight 8, four for weight 16)
with a
cap_cmim on the node between the inverters, and a transmission-gate
multiplexer that either passes the pair or bypasses it. Setting s_i = 1
puts section i in the path. The first inverter of each pair has a 0.5 um
channel, which halves the corner spread of the step against a minimum
channel. The caps were fitted for a 0.34 ns unit at typ. With two pairs for
weight 16 the cap nodes did not reach the rails within half a period at ss,
1.08 V and 100 C, and the line lost the first clk0 pulse for settings 17 and
up.

============  =========  ===================================================
Port          Direction  Function
============  =========  ===================================================
in            in         clk0
out           out        clkd, to the retiming flip-flop
s0 to s4      in         static setting, s_i = 1 adds 2^i units
vdd, vss      supply
============  =========  ===================================================

The dline testbench drives the line through 50 Ohm with 50 ps edges, loads
it with a flip-flop clock pin and 4 fF, and times the second rising edge of
every setting in its own run. The clock gives one and a half periods and
then stays high, so a lost pulse makes the measure fail, and a failed
setting fails the run before any figure is printed. The table gives the
results (commit e9c6e83, schematic). The step is the largest change
between adjacent settings.

================  ======  ======  ======  ===============================
Figure            typ     slow    fast    Need
================  ======  ======  ======  ===============================
unit_ns           0.327   0.521   0.276
step_max_ns       0.367   0.629   0.318   below 0.78 at every corner
step_min_ns       0.292   0.430   0.255
delay_min_ns      0.411   0.724   0.260   with flip-flop and DAC, below 1.56
delay_max_ns      10.54   16.89   8.82    with flip-flop and DAC, above 8.6 at fast
================  ======  ======  ======  ===============================

With the flip-flop, the DAC2 buffer and the switch, the shortest setting
gives a loop delay of 0.067 Ts at typ, 0.044 Ts at fast and about 0.114 Ts
at slow, above the 0.1 Ts where the compensation sweep should start. A wider
bypass ladder reached 0.095 Ts at slow, but at typ and fast clkd then came
before the comparator decision at the shortest setting, so it was
withdrawn (failure note on the shortest setting).

The delay line has 66 transistors.

4. DAC switches
---------------

Each output is an inverter whose rails are vrefp and vrefn. The wide DAC1
switches are driven through one predriver inverter each. The DAC2 switch
gates are driven by a buffer of two inverters from d and db (1 um and 4 um
NMOS, PMOS twice as wide), so that their edge is short (50 ps from 20 to
80 % at slow) and does not depend on the load of d and db.

The cell also holds a copy of the DAC2 gate buffer, loaded by dummy DAC2
switches whose outputs swing between the references like the real ones.
Its outputs stopr and stopf clock the window stop of the control logic, so
the window ends when the DAC2 current turns and follows the DAC2 edge over
the corners. d and db each drive one predriver, one DAC2 buffer and one
stop buffer, so they carry the same load.

============  =========  ===================================================
Port          Direction  Function
============  =========  ===================================================
d, db         in         bit and its complement from eld_ctrl
d1p, d1n      out        to R_dac1, d1p = vrefp when d = 1
d2p, d2n      out        to R_dac2, d2p = vrefp when d = 1
stopr, stopf  out        copies of the d2n and d2p switch gates, to eld_ctrl
vrefp, vrefn  in         0.85 V and 0.35 V
vdd, vss      supply
============  =========  ===================================================

The on-resistance was checked in a sizing run with 10 kOhm and 80 kOhm loads
to vcm (not a project bench). The table lists the worst switch of each DAC.

==================  ======  ======  ======  =====
R_on (Ohm)          typ     slow    fast    Limit
==================  ======  ======  ======  =====
DAC1                68      83      55      100
DAC2                335     477     270
==================  ======  ======  ======  =====

The DAC has 32 transistors, 12 of them in the window stop copy.

5. Control logic
----------------

eld_ctrl is written in SystemVerilog and synthesised to the kit's standard
cells. The cells on the window paths are instantiated by hand and kept: the
window flip-flop, both transition flip-flops, the retiming flip-flop and the
two NOR3 gates (sg13g2_nor3_2) that drive up and dn, and the two delay
cells (sg13g2_dlygate4sd1_1) on stop_rise and stop_fall. The open edge and
the close edge each pass a dfrbp_1 clocked on a rising edge and then one
NOR3 input. The close edge also passes its delay cell, which makes up the
time by which the DAC2 output crosses after its gates and the open path is
slower than the close path.

============  =========  ===================================================
Port          Direction  Function
============  =========  ===================================================
clk           in         128 MHz clock
rst_n         in         asynchronous reset, low active
cmp           in         comparator q
clkd          in         delayed clk0 from the delay line
stop_rise     in         stopr of the DAC, ends the window of a 0 to 1 step
stop_fall     in         stopf of the DAC, ends the window of a 1 to 0 step
clk0          out        clk divided by two, to comparator and delay line
dout, doutb   out        retimed bit and complement, to the DAC
up, dn        out        charge window, up for a 0 to 1 transition
md            out        dump Cc into the int2 virtual ground
rst3          out        reset Cc to vcm
rst_sync_n    out        rst_n released on a clk edge, holds the integrators
vdd, vss      supply
============  =========  ===================================================

The registers are listed below. RST2 is asserted while clk and clk0 are
both low, from 0.75 Ts to Ts.

==========  ==========  ===========  =======================================
Register    Clock       Clear        Content
==========  ==========  ===========  =======================================
rst_sync_n  clk         rst_n        loads 1, releases the other clears
divide      clk         rst_sync_n   toggles, gives clk0 through three cells
retime      clkd        rst_sync_n   dout = cmp, doutb from Q_N
y_old       RST2 fall   rst_sync_n   dout of the period before
window      clk0        RST2, reset  1 from the clk0 edge
rise_seen   stop_rise   RST2, reset  1 after the DAC2 gates turn to 1
fall_seen   stop_fall   RST2, reset  1 after the DAC2 gates turn to 0
md_n        clk0        transition   loads 1 at clk0, cleared by a transition
==========  ==========  ===========  =======================================

The outputs follow from these registers: up = window and not rise_seen and
not y_old, dn = window and not fall_seen and y_old, md = not md_n and
rst3 = RST2 and not md. md is stored inverted because the kit has no
flip-flop with an asynchronous set. It is therefore asserted during reset,
and the first clk0 edge after reset releases it. y_old is loaded when
RST2 is released, not when it is asserted. Loading it at 0.75 Ts would race
the clear of the window and give a short pulse on the other window output.
The same value reaches the gates either way, because dout does not change
between 0.75 Ts and the next clkd edge.

clk0 passes two delay cells and a buffer, so that RST2 is released well
before the window flip-flop is clocked.

rst_n comes from the power manager and is asynchronous to clk. Its assertion
clears rst_sync_n at once, and its release is loaded on the next clk edge.
The divider then toggles one clk period later, so the first clk0 period is
never short. One stage is used because the release happens once after
power-up and the stage has a whole clk period to settle before the divider
samples. rst_sync_n also holds the reset switches of both integrators, so
the loop filter and the logic leave reset together.

The ctrl testbench runs the synthesised netlist with the comparator and the
DAC as neighbours, a 128 MHz clock through 50 Ohm and the bit pattern
0000 1100 1101 0101 1100. rst_n is released in the clk low phase before
the synchroniser takes it. An ideal line delays clk0 to clkd by 0.1 Ts in
one run and 0.5 Ts in the other. Each window error is the up or dn high
time minus the time from the clk0 edge to the crossing of the DAC2
outputs, with the logic levels at 50% of the supply. A negative error is a
short window. dac2_switch_ps is the longest time from the dout edge to
that crossing. The table below gives the ctrl bench (schematic) on commit
bf53d31 at typ and 095595f at slow and fast, with the same circuits. The comp
bench judges the window in the loop at every corner.

=========================  ======  ======  ======
Figure                     typ     slow    fast
=========================  ======  ======  ======
t2_minus_t1_ps, worst      38.3    26.2    39.7
t2_minus_t1_short_ps       35.8    22.8    38.6
t2_minus_t1_long_ps        38.3    26.2    39.7
dac2_switch_ps             195.5   350.3   126.8
recovery_margin_ns         0.608   0.864   0.504
md_pulses (expected 20)    20      20      20
rst3_pulses (expected 20)  20      20      20
sequence_errors            0       0       0
bit_errors                 0       0       0
=========================  ======  ======  ======

The up and dn loads in the testbench are 12 fF, estimated from the gate
widths of the compensation switches. The window error depends on that load,
because up and dn rise through three PMOS in series and fall through one
NMOS, so the final gates are the double-strength NOR3. The switch
thresholds of the compensation network are not part of this figure. The
testbench ran with Gear integration, because the trapezoidal run stopped
at 289 ns at typ with the step collapsed at vdd. The control logic has 342
transistors, 32 of them in the reset synchroniser and 16 in the stop delay
cells.
