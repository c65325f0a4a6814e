Bias start-up slower than 200 ns
================================

1 Seen
------

The startup deck ramps vdd, the references, vcm and ibias from zero in 20 ns,
holds rst_n and dout low and drives the input at +0.25 of full scale. It
reports the last time after the ramp at which any bias node, common-mode
output or integrator output is more than 5 mV from its final value. With
the reset switches alone it read 794.5 ns at typ (signoff sim, schematic).

2 Cause
-------

Three paths were slow. The nbr mirror gates of int1 (about 1200 um2 of gate
at L = 2u) were charged by the 20 uA reference alone. The ota2 sink gates
settle through the 31 k filter with the large sink gates and the 0.73 pF
feedforward capacitor, and the ota2 tail gate through 51 k. The replica
amplifier of eld_bias slews pb from vdd with its 5 uA tail into 1.5 pF and
then settles at a loop bandwidth of about 2 MHz. The integrator output common
modes follow the last of these.

A switch across each filter resistor of int2, closed during reset, let nbt
and ns settle with nbr but made the ota2 common-mode loop ring in reset
(sustained at fast, about 0.3 V on the int2 outputs). It was removed. A
sink-gate resistor of 8 k left a right-half-plane pole in the ota2
common-mode loop at slow (cmfb bench, pm2_deg withheld).

3 Fix
-----

The mirror devices of both integrators are 1 um long at the same W/L, which
quarters their gate area. The ota2 filter resistors are halved.

The replica mirrors (xsrc, xnbd, xsink in eld_bias and the sources and sinks
of eld_comp) are half as long at the same W/L, which moves the nb pole above
25 MHz and removes three quarters of the gate on pb. The replica amplifier
runs at 10 uA with a 1.2 pF compensation capacitor, which gives a loop
bandwidth of 5.4 to 7.0 MHz. A start-up path in eld_bias pulls pb down with
at most 20 uA while a half-size copy of xsrc carries less than 1.5 uA, so pb
leaves vdd at once and the pull stops before nb catches up.

The load resistors of ota1 are 40 k and the capacitors from lg to x1 are
0.12 pF. The lg node then settles in about half the time, which shortens the
slow tail of the ota1 common-mode loop.

The table below lists the changes.

==================  ===================  ===================
Item                Before               After
==================  ===================  ===================
int1 mirrors        L = 2u               L = 1u, W halved
int2 mirrors        L = 2u               L = 1u, W halved
ota2 tail filter    51 k                 26 k
ota2 sink filter    31 k                 16 k
replica mirrors     L = 4u and 8u        L = 2u and 4u, W halved
replica amplifier   5 uA, 1.5 pF         10 uA, 1.2 pF
pb start-up         none                 20 uA pull-down to 1.5 uA
ota1 loads          80 k, 0.5 pF         40 k, 0.12 pF
==================  ===================  ===================

4 Results
---------

The table below gives the startup deck run with signoff sim on the
schematic. Node times are counted from the end of the ramp. The target is
not met. The replica and int1 settle within 175 ns at every corner, but the
ota2 common-mode loop does not. Its sink gates (ns) and outputs settle with
a time constant of about 100 ns, which comes from the feedforward of xcff
and xrs. Without xcff the outputs settle within 155 ns at typ, but the
common-mode loop then has a right-half-plane pole (cmfb deck at typ and
slow). A sink filter of 12 k with 1 pF was stable at slow and settled in
389 ns at typ. 12 k with 0.73 pF, 16 k with 0.5 pF and 8 k with 1 pF left a
right-half-plane pole at slow. Sink
devices at L = 0.5u moved the ota2 outputs to 1.1 V.

==================  =========  =========  =========
Figure              typ        slow       fast
==================  =========  =========  =========
settle_ns, before   440.1      555.9      359.1
settle_ns, after    409.3      527.7      312.1
pb, after           72 ns      92 ns      74 ns
nb, after           84 ns      104 ns     89 ns
cm1, o1p, o1n       150 ns     174 ns     136 ns
int2 ns             222 ns     274 ns     168 ns
cm2, o2p, o2n       409 ns     528 ns     312 ns
hold_mv             2.60       8.59       0.46
hold2_mv            2.85       8.26       1.33
==================  =========  =========  =========

The table below gives the other decks after the change, with signoff sim on
the schematic. All their rows stay met.

==================  =========  =========  =========
Figure              typ        slow       fast
==================  =========  =========  =========
replica pm_deg      65.8       65.7       69.3
replica ugf_mhz     6.86       7.00       5.38
ota1 gain_db        59.05      58.15      58.48
ota1 ugf_mhz        215.0      233.3      177.5
ota1 pm_deg         70.9       73.2       67.5
ota2 pm_deg         65.4       64.5       63.6
cmfb pm1_deg        64.4       65.9       63.4
cmfb pm2_deg        75.9       79.6       74.2
noise vn_uvrms      32.8       31.6       37.8
==================  =========  =========  =========

The copies in eld_comp were checked with an operating point of eld_bias and
one source and one sink of eld_comp whose drains were held at 0.33, 0.6 and
0.87 V (the Cc swing around vcm). The replica current at typ is 6.27 uA,
which is 2 x I_DAC2 (0.25 V across two 40 k units). The table below gives
the copies as a deviation from the replica current.

==================  =================  =================
Copy at typ         L = 4u and 8u      L = 2u and 4u
==================  =================  =================
source at 0.33 V    +0.4 %             +1.0 %
source at 0.87 V    -1.3 %             -1.7 %
sink at 0.33 V      -3.9 %             -4.6 %
sink at 0.87 V      +2.3 %             +2.8 %
==================  =================  =================

At fast the sink at 0.33 V is 7.8 % low with the long devices and 8.2 % with
the short ones. The comp and stability benches were not run with this
change.
