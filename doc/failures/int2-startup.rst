int2: common mode slow to settle in reset
=========================================

1 Seen
------

The startup deck ramps vdd, the references, vcm and ibias from zero in
20 ns and holds rst_n low, so the switches across C2 tie each int2 output to
its summing node. The bias of eld_bias and int1 settled within 175 ns at
every corner, but the int2 sink gates (ns) settled in 222 to 274 ns and the
int2 outputs and cm2 in 312 to 528 ns. The outputs approached their final
value of about 0.61 V (typ) from above with a time constant of about 100 ns.

2 Cause
-------

In reset the input gates follow the output common mode, so the ota2 tail
follows it as well and drives the sink gates through xcff at every
frequency, not only above the C2 corner as in normal operation. The
feedforward through xcff is then much stronger than the rest of the
common-mode loop in reset. The charge of xcff decays through the 16 k of
xrs, and the loop stretches that decay to about three times xrs times the
load of ns. The start-up transient leaves xcff with about 0.14 V of error
(tail minus ns), which the outputs follow.

3 Fix
-----

During reset a switch (xrsw, gate on rst) puts 5.3 k of rppd (xrsk) from ns
to nbr in parallel with xrs. The feedforward then decays with a time
constant about three times shorter, and the settled charge of xcff is the
one of normal operation, because no current flows in xrs or xrsk at DC and
ns equals nbr. At the release of rst_n the switch opens with ns at the
voltage of nbr, so only its own charge is injected. In normal operation the
switch is off and adds a few femtofarads to ns.

The parallel path must not be too strong. With 5 k in reset (a 2u switch,
about 3.4 k at ss, and 1.6 k of rppd) the outputs fell to zero at slow about
60 ns after the ramp. The input pair and tail then switched off, the first
stage pulled x1 to vdd, and the stage stayed latched for the whole run. The
4u switch (about 1.7 k at ss) keeps the spread over the corners small.

The table below gives the other changes that were tried. They were run with
ngspice on the startup deck that signoff sim wrote, with int2 replaced
(schematic).

=========================================  ==========================
Change in reset                            settle_ns (typ / slow)
=========================================  ==========================
xcff moved from ns to nbr                  168.5 / not run, rang at
                                           25 MHz down to 0.44 V (typ)
xcff moved to nbr through 26 k or 52 k     140.7 / latched
xcff moved to ns through 26 k              439.1 / 585.9
xcff moved to ns through 105 k             516.3 / 688.3
ns to nbr, 2u switch and 8 k               141.1 / 186.1
ns to nbr, 2u switch and 4 k               140.1 / 157.1
ns to nbr, 2u switch and 1.6 k             139.5 / latched
ns to nbr, 4u switch and 6.9 k             140.7 / 158.3
ns to nbr, 4u switch and 3.5 k             not run / 156.5
=========================================  ==========================

4 Results
---------

The table below gives the startup deck before and after the change, run with
signoff sim on the schematic. Node times are counted from the end of the
ramp. The figures after the change are limited by cm1 and the int1 outputs.

==================  =========  =========  =========
Figure              typ        slow       fast
==================  =========  =========  =========
settle_ns, before   409.3      527.7      312.1
settle_ns, after    140.3      159.3      129.1
int2 ns, before     222 ns     274 ns     168 ns
int2 ns, after      79 ns      100 ns     73 ns
cm2, before         365 ns     494 ns     253 ns
cm2, after          74 ns      75 ns      67 ns
o2p, o2n, before    409 ns     528 ns     312 ns
o2p, o2n, after     52 ns      87 ns      50 ns
cm1, o1p, o1n       140 ns     159 ns     129 ns
hold_mv             2.60       8.59       0.46
hold2_mv            2.85       8.27       1.33
==================  =========  =========  =========

A hand run of the same deck at ss, 1.08 V and 100 C (ngspice, schematic)
gave 155.9 ns with no latch.

The table below gives the other decks after the change, run with signoff sim
on the schematic. The ota2 and cmfb decks at typ were also run before the
change and gave the same ota2 figures and pm2_deg 75.9 degrees.

==================  =========  =========  =========
Figure              typ        slow       fast
==================  =========  =========  =========
ota1 gain_db        59.05      58.15      58.48
ota1 ugf_mhz        215.0      233.3      177.5
ota1 pm_deg         70.9       73.2       67.5
ota2 gain_db        59.93      59.00      59.56
ota2 ugf_mhz        320.4      360.4      255.9
ota2 pm_deg         65.4       64.5       63.6
ota2 swing_v        0.631      0.540      0.696
ota2 power_mw       0.578      0.494      0.679
cmfb pm1_deg        64.4       65.9       63.4
cmfb pm2_deg        75.8       79.6       74.1
noise vn_uvrms      32.8       31.6       37.8
==================  =========  =========  =========

No bias current changed, so the power of the IP is unchanged. The
whole-loop benches (stability, sine, comp) and the replica deck were not
run, so the release of rst_n with the new switch has not been simulated.
