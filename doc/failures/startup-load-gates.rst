Start-up: OTA load gates slow in reset
======================================

1 Seen
------

After ota1 was resized for noise and ota2 for offset, the startup bench
(signoff sim, int1 extracted, commit 49e3a73) settled in 403.1, 423.7 and
400.5 ns at typ, slow and fast, against 200 ns. At typ the int2 outputs
left the 5 mV band last, at 423 ns, with cm2 at 342 ns and cm1 and the int1
outputs near 250 ns. The int2 outputs rose to 0.99 V at 150 ns and came
back to 0.62 V with a slow ring.

2 Cause
-------

The first-stage loads of both OTAs take their gate (lg) from the common
mode of x1p and x1n through two resistors, 40 k in ota1 and 100 k in ota2.
The resizing put about 3 pF of load gate on lg in ota1 and about 1 pF in
ota2. The supply ramp couples lg up with vdd through the gate-source
capacitance, so lg ends the ramp 0.2 V above its final value (0.91 V against
0.71 V in ota2 at typ), and it comes down only through the resistors. Until
it does, the loads carry too little current, x1 sits low, and the second
stage pushes the outputs up against the common-mode loop.

3 Fix
-----

While rst_n is low, a PMOS switch ties lg to each side of the first stage.
In ota2 it is a bare 2u/0.13u switch. In ota1 it is an 8u switch with 3 k of
rppd in series, for two reasons. With a bare switch, the first stage loses
so much differential gain in reset that the hold across C1 grew at fast
(28 mV with 8u). With a narrow bare switch, int1 at slow crept by about
10 mV on cm1 between 160 and 250 ns, which a lower resistance removed. The
cause of that creep was not traced. At the release the switches open with
lg at the common mode of x1, so they inject only their own charge, equally
on both sides. In operation they are off and add a few femtofarads to x1
and lg.

The table below gives the trials. Each is a hand run of the startup deck
that signoff sim wrote (ngspice, int1 extracted with the switches added to
its netlist by hand, int2 schematic). Times are counted from the end of the
ramp, hold figures are the int1 differential output.

=====================================  ======================  ====================
Change                                 settle_ns               hold_mv
                                       (typ / slow / fast)     (typ / slow / fast)
=====================================  ======================  ====================
none                                   403.1 / 423.7 / 400.5   2.8 / 9.8 / 0.6
ota2 2u switch                         221.3 / - / -           2.8 / - / -
ota2 2u, ota1 2u                       164.3 / 209.9 / 151.5   0.3 / 9.4 / -7.6
ota2 2u, ota1 3u                       - / 183.3 / 151.3       - / 9.3 / -11.3
ota2 2u, ota1 4u                       164.3 / 161.1 / 151.3   -2.2 / 9.2 / -15.0
ota2 2u, ota1 8u                       164.1 / 165.3 / 151.3   -6.8 / 8.9 / -28.5
ota2 2u, ota1 8u and 2 k               164.3 / 123.9 / 151.5   -0.4 / 8.9 / -4.8
ota2 2u, ota1 8u and 3 k               164.3 / 123.9 / 151.7   0.4 / 8.9 / -3.3
ota2 8u and 3 k, ota1 8u and 3 k       164.1 / 215.3 / 151.3   0.4 / 8.9 / -3.3
ota2 8u and 6 k, ota1 8u and 3 k       164.1 / 210.9 / 151.9   0.4 / 8.9 / -3.3
=====================================  ======================  ====================

The 8u run at slow was 3 us long instead of 1 us, so its final values are
taken later.

4 Results
---------

The int1 layout script places the new devices in its last PMOS row and its
resistor rows. DRC and LVS pass (signoff run signoff/int1.toml --only
drawn), and the cell is now 424.4 um x 273.2 um. The table below gives the
startup bench with signoff sim on the drawn and extracted int1 (int2
schematic), before the commit that adds the switches. ss_hot, ff_cold,
ff_hot_low, ff_wcs and ss_bcs are the crossing corners.

==========  ==========  =======  ========
Corner      settle_ns   hold_mv  hold2_mv
==========  ==========  =======  ========
typ         164.3       0.46     2.29
slow        123.7       8.95     7.03
fast        151.7       -3.11    -0.22
ss_hot      183.9       1.15     3.20
ff_cold     151.7       -0.46    0.82
ff_hot_low  164.7       -2.56    0.62
ff_wcs      188.8       -1.95    -0.13
ss_bcs      117.5       8.90     7.41
==========  ==========  =======  ========

At typ the int2 outputs are still the last to settle, at about 184 ns after
the ramp, because the int2 bias (nbr, nbt and ns) charges its large sink
and tail gates from the 20 uA reference. The block benches at typ moved
little: ota1 59.56 dB, 207.8 MHz and 65.9 degrees (59.6 dB, 209 MHz and
66.3 degrees before), ota2 71.6 degrees, the common-mode loops 53.6 and
53.8 degrees (54.9 and 53.9 before), and noise 24.59 uVrms. The stability
bench at typ read a mean error of 0.00048 FS, int1_swing 53.5 % and
int2_swing 24.9 %. The other corners of these benches were left to the
sign-off run.

The sign-off run of commit 20ac4ea gave the same startup figures at typ,
slow and fast, and met every block and loop row at every corner.
