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

==================  ===================  ===================
Item                Before               After
==================  ===================  ===================
int1 mirrors        L = 2u               L = 1u, W halved
int2 mirrors        L = 2u               L = 1u, W halved
ota2 tail filter    51 k                 26 k
ota2 sink filter    31 k                 16 k
==================  ===================  ===================

4 Results
---------

The table below gives the startup deck run with signoff sim (schematic).
The target is not met. The replica (pb and nb) and the int2 sink gates
remain the slowest nodes, and the integrator common modes settle after them.

==================  =========  =========  =========
Figure              typ        slow       fast
==================  =========  =========  =========
settle_ns, before   794.5      not run    not run
settle_ns, after    440.1      555.9      359.1
int1 nbr            42 ns      43 ns      46 ns
int2 ns             241 ns     292 ns     184 ns
pb, nb              428 ns     445 ns     359 ns
hold_mv             2.75       8.72       0.66
hold2_mv            2.85       8.26       1.33
==================  =========  =========  =========

Node times are counted from the end of the ramp. The rows of the ota1, ota2,
cmfb, noise and replica decks stay met at typ, slow and fast with these
changes.
