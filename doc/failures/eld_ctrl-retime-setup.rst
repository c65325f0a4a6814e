Control logic: comparator decision after clkd at the shortest setting
=====================================================================

Seen
----

The flow bench (routed, 5 % derate, commit a798cb8) gave a setup slack of
-0.037 ns at fast and -0.005 ns at slow from cmp into the retiming
flip-flop. Every other setup, hold and recovery check met.

Cause
-----

The check compares the comparator decision with clkd at the shortest
delay-line setting, both counted from the clk0 edge at the comparator. The
table below gives the figures that the constraints take and the Liberty
setup time of sg13g2_dfrbp_1 as the timer read it.

==========================  ======  ======
Figure (ns)                 slow    fast
==========================  ======  ======
dline delay_min_ns          0.724   0.260
comparator t_resolve_ns     0.545   0.227
setup of the flip-flop      0.189   0.072
slack                       -0.005  -0.037
==========================  ======  ======

The line and comparator figures are schematic bench figures at the locked
corners (0 C at slow, 100 C at fast). The Liberty corners are at 125 C and
-40 C.

The probe deck of the delay-line failure note (third attempt, dsel = 0 in
the ctrl bench deck) timed both in place, with clk0 driven by eld_ctrl. On
the late edge it gave 519 ps to q against 825 ps to clkd at slow and
197 ps against 287 ps at fast. With those figures the slack would be about
+0.12 ns at slow and +0.02 ns at fast. That probe is not a project bench,
so the constraints keep the bench figures.

Fix
---

Settings below 0.1 Ts are not used (architecture, Section 6.4), so at fast
the earliest clkd is that of dsel = 3, the setting nearest 0.1 Ts there
(0.095 Ts). The constraints now take its line delay, 1.065 ns: the
dline bench's dsel = 0 plus the 0.805 ns of sections 0 and 1 in the delay
probe of the comp bench. The flow bench then read +0.301 ns of setup slack
at fast, where the worst path is no longer the comparator input.

At slow dsel = 0 is the setting nearest 0.1 Ts (0.1145 Ts), and the slack
stayed at -0.005 ns. The comparator was then given equal inverters ahead
of a NOR latch to remove its memory of the last decision (failure note on
the comparator memory), which also shortened its 10 mV decision to 0.502 ns
at slow and 0.188 ns at fast. With those figures in the constraints the
flow bench read +0.038 ns of setup slack at slow and +0.301 ns at fast, and
flow_setup is met.
