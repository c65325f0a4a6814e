Delay line: shortest loop delay above 0.1 Ts at slow
====================================================

Seen
----

With the DAC2 gate buffer and the window stop copy in place, the delay
probe of the comp bench (schematic, commit 154c04d) gave a loop delay of
0.067 Ts at typ, 0.114 Ts at slow and 0.043 Ts at fast for dsel = 0. At
slow the comp sweep therefore starts at 0.118 Ts instead of 0.1 Ts. The
first landing gave 0.115 Ts, so the new buffer neither helped nor hurt
much at slow.

Cause
-----

The path from clk0 to the DAC2 output holds the bypass ladder of the line,
the retiming flip-flop and the DAC2 buffer and switch. The dline bench gave
0.718 ns for the ladder alone at slow, and the ctrl bench 0.35 ns from the
dout edge to the DAC2 output crossing. The ladder passes five transmission
gates of 1u and 2u in series, each loaded by a select gate and the input of
its section.

First attempt
-------------

Bypass gates of 2u and 4u (select gates unchanged) brought the ladder to
0.462 ns at slow (dline bench on a copy of commit 00558fb, schematic),
which would put dsel = 0 near 0.098 Ts. The steps then went wrong: the
largest was 0.886 ns against 0.78 ns, and code 16 came out 0.17 ns shorter
than code 15, because the wider gates load the section outputs and the
caps were fitted for the narrow gates. The caps must be refitted at typ and
the line checked at every corner before the wider gates can be used, so
the line is unchanged in this revision.

Second attempt
--------------

The bypass gates of every section were widened to 4 um NMOS and 8 um PMOS.
With the select gates left at 1 um and 2 um, the step where section 0
enters stayed near 0.55 ns at typ even with its cap at 0.71 um, because the
section output then drives the whole wide ladder behind it. The select
gates were therefore widened to 2 um and 4 um, and the first inverter of
section 0 to 1 um and 4 um (still 0.5 um long). Wider bypass gates of 6 um
and 12 um would have taken a further 0.04 ns off at slow, but section 0
could not then be brought below 0.43 ns, so they were not used.

Section 4 was split into four pairs of four units. At ss, 1.08 V, 100 C the
two pairs of the old section left their cap nodes between 0.25 V and
0.98 V within half a period, and the line lost the first clk0 pulse for
codes 17 and up. The long sizing run (not a project bench) timed code 17
one period late, at 26.0 ns.

The caps were refitted at typ in a sizing loop (not a project bench) that
timed codes 0, 1, 2, 3, 4, 7, 8, 15 and 16 and set each cap so that the
step where its section enters is 0.37 ns (0.34 ns for the narrow ladder
below). The fitted sides are 1.94, 4.21,
7.44, 7.85 and 7.98 um for sections 0 to 4. The step that section 0 adds
still depends on the sections behind it, from 0.23 ns to 0.44 ns at typ,
so the steps are less even than before and the full range is 9.8 ns at
typ instead of 11.0 ns.

Figures of the second attempt
-----------------------------

The table gives the dline bench (schematic) on commit 5055937 at every
corner. ss_hot is the crossing corner (ss, 1.08 V, 100 C).

================  ======  ======  ======  ======  ========================
Figure            typ     slow    fast    ss_hot  Need
================  ======  ======  ======  ======  ========================
failed            0       0       0       0       0
unit_ns           0.309   0.495   0.257   0.532
step_max_ns       0.440   0.692   0.375   0.731   0.78 at most
step_min_ns       0.228   0.336   0.190   0.379   above 0
delay_min_ns      0.188   0.357   0.122   0.317
delay_max_ns      9.78    15.71   8.10    16.80
================  ======  ======  ======  ======  ========================

At slow the shortest setting of the line fell from 0.718 ns to 0.357 ns.
In the sizing loop, with the line driven by an sg13g2_buf_4 as clk0 is in
eld_ctrl, the fall was 0.29 ns (0.823 ns to 0.532 ns).

The delay probe of the comp bench (schematic, commit 5055937, slow) gave
the section delays in the table below.

========  ========
dsel      tau_d
========  ========
0         0.095 Ts
1         0.125 Ts
2         0.162 Ts
4         0.230 Ts
8         0.356 Ts
16        0.605 Ts
========  ========

With this line the shortest setting was below 0.1 Ts at slow. The same run stepped
the comp sweep through codes 0, 3, 6, 9 and 12 and gave the figures below,
with the worst category of each setting.

=====  ========  ===============
dsel   tau_d     Charge error
=====  ========  ===============
0      0.097 Ts  -3.07 %
3      0.184 Ts  -2.52 %
6      0.294 Ts  -2.93 %
9      0.387 Ts  -2.98 %
12     0.486 Ts  -4.36 %
=====  ========  ===============

comp_charge was 4.36 % (at most 10 %), tau_d_min_ts 0.094 and tau_d_max_ts
0.489. The fit gave t_off = -75 ps and g = -3.99 %, against -33 ps and
-1.43 % on commit 154c04d with the old line, so every setting lost about
1 to 2 % of charge at slow. The cause of that shift was not looked into.

The comp bench on the same commit failed at typ and at fast, because the
delay probe found no DAC edge at dsel = 0. At both corners the DAC2 output
of every other period still held the previous decision, so clkd reached
the retiming flip-flop before q of the comparator had fallen. A falling q
passes both NAND gates of the set-reset latch (0.33 ns at typ for 10 mV,
see the comparator section of the block notes). The line of commit
3eed2bf gave 0.411 ns at typ for dsel = 0 and passed. The new line gave
0.188 ns. At slow the comparator kept ahead of the line, because the RC
ladder slows more over the corners (a factor of 1.9 from typ to slow)
than the comparator (1.66).

The shortest line delay is therefore bounded by the comparator decision
plus the setup time of the flip-flop at typ and fast. That bound lies
between 0.188 ns and 0.411 ns at typ. If it is near 0.30 ns, a line that
clears it is about 0.57 ns long at slow, which from the probe above puts
dsel = 0 near 0.105 Ts. The 0.1 Ts at slow can't be reached in
the line alone. The path after clkd (flip-flop and DAC2 buffer and switch)
must become shorter, or the retiming must wait for the comparator
decision rather than for a fixed delay. Neither was tried here.

Third attempt
-------------

The third attempt left the line alone and looked at the path behind it. A
probe deck (not a project bench) took the ctrl bench deck that signoff sim
wrote on commit ee4fa16, replaced its ideal line by the delay line at
dsel = 0, and timed each stage at the half-supply crossing of clk0, clkd,
q, dout, the DAC2 switch gate (d2_g) and the DAC2 output difference. The
comparator input was +-10 mV. The table gives the two edges of dout at
slow, in ps, with the kit flip-flops and buffers as they are and with three
changes: the retiming flip-flop as sg13g2_dfrbp_2 (A), A with the first
stage of the DAC2 buffer and of its stop copy doubled to 2u and 4u (B), and
B with the flip-flop replaced by the latch sg13g2_dlhr_1 (L).

========================  ==========  ==========  ==========  ==========
Stage at slow (ps)        present     A           B           L
========================  ==========  ==========  ==========  ==========
clk0 to clkd              824, 825    824, 825    823, 825    818, 819
clk0 to q                 414, 519    414, 518    414, 519    417, 522
clkd to dout              618, 557    614, 548    630, 560    660, 592
dout to d2_g              262, 223    198, 177    168, 152    234, 202
d2_g to DAC2 output       88, 100     84, 69      77, 63      80, 166
total                     1793, 1705  1720, 1619  1698, 1600  1792, 1779
========================  ==========  ==========  ==========  ==========

B comes to 1.65 ns on the mean of the two edges, 0.106 Ts, against the
1.5625 ns of 0.1 Ts. The kit's flip-flops and latches take 0.55 to 0.66 ns
from clock to output at this corner, and the latch is no faster.

The rest must come from the line, which is bounded at fast. The same probe
with the present line gave the margins below between the comparator
decision (q) and clkd, for the two edges.

========  ===========  ============  ============
Corner    clk0 to q    clk0 to clkd  margin
========  ===========  ============  ============
typ       234, 302     461, 462      227, 160
fast      142, 197     287, 287      145, 91
slow      414, 519     824, 825      410, 306
========  ===========  ============  ============

From fast to slow the line slows down by a factor of 2.87 and the
comparator by 2.6 to 2.9, so the line cannot be shortened at slow alone.
With B, the mean at slow reaches 1.5625 ns only if clkd comes about 87 ps
earlier at slow, which is 30 ps at fast, leaving 61 ps for the setup of the
flip-flop behind a 10 mV decision on the late edge. That is too little for
a decision that slows down further with smaller inputs, so the three
changes were not made, and the item stays in the pending list with the figure of the
sign-off run. Reaching 0.1 Ts at slow needs a change of the architecture:
a retiming stage faster than the kit's flip-flops, drawn as transistors
next to the DAC, or a retiming that waits for the comparator decision at
the shortest settings, which gives up part of the independence of tau_d
from the comparator.

Present state
-------------

The wide ladder was withdrawn, and the bypass gates, select gates and
first inverter of section 0 are back at their earlier sizes, so dsel = 0
gives the same delay as on commit 3eed2bf. Section 4 keeps its four pairs,
and the caps were refitted for a 0.34 ns step (sides 1.37, 5.22, 8.35,
8.37 and 8.35 um). The shortest setting at slow stays near 0.114 Ts.

The dline bench (schematic) on commit e9c6e83 gave the figures below.
ss_hot is the crossing corner.

================  ======  ======  ======  ======  ========================
Figure            typ     slow    fast    ss_hot  Need
================  ======  ======  ======  ======  ========================
failed            0       0       0       0       0
unit_ns           0.327   0.522   0.276   0.561
step_max_ns       0.367   0.629   0.318   0.647   0.78 at most
step_min_ns       0.292   0.430   0.255   0.489   above 0
delay_min_ns      0.411   0.724   0.260   0.672
delay_max_ns      10.54   16.89   8.82    18.06
================  ======  ======  ======  ======  ========================

The delay probe of the comp bench (schematic, commit e9c6e83) found the
DAC edge at every probed setting at typ and fast. It gave 0.067, 0.085,
0.107, 0.147, 0.232 and 0.401 Ts at typ and 0.044, 0.060, 0.079, 0.112,
0.182 and 0.326 Ts at fast for dsel = 0, 1, 2, 4, 8 and 16. The comp
bench was not run at slow with this line. At typ it stepped through
dsel = 2, 7, 11, 16 and 21 (tau_d 0.109, 0.210, 0.293, 0.403 and
0.503 Ts) and gave comp_charge = 2.56 % (at most 10 %), t_off = -21 ps and
g = -0.96 %. At fast it stepped through dsel = 3, 9, 15, 20 and 26 (tau_d
0.095, 0.200, 0.304, 0.395 and 0.502 Ts) and gave comp_charge = 3.09 %,
t_off = 9 ps and g = 1.96 %.

Bench
-----

The dline bench used to stop 18 ns plus 0.75 ns per code after the start
and to take a missing measure as 0. At the crossing corner ss_hot the
line and bench of commit 3eed2bf found no delay for codes 18 to 31 and
printed a minimum delay of 0 ns and a largest step of 11.19 ns. A longer
stop time alone would not have helped, because the line had lost a pulse
and the delay of the next one would have been read.

The clock is now one and a half periods followed by a steady high, so a
lost pulse leaves one rising edge at the output and the measure fails.
Each run stops 20 ns plus 1 ns per code after the start. A code whose
measure fails is reported by name and counted in failed, and the run then
exits with an error before any figure is printed. A hand run of the new
deck on codes 15 to 17 with the old line at ss_hot reported code 17 and
exited with an error.
