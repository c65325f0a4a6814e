int1: a second reset state after a slow supply ramp
===================================================

1 Seen
------

Every bench ramped the supplies in 20 ns, and int1 came up in its normal
reset state. With the supplies, references, vcm and ibias ramped together
in 1 us or 10 us and rst_n held low, the startup_ramp deck read the int1
output common mode 561 to 567 mV below vcm at typ and slow and 546 mV
below at fast with the 10 us ramp, with 17 to 20 mV held across C1. int2
sat 596 mV below vcm at slow with either ramp and at typ with the 10 us
ramp. The tail node of ota1 was below 1 mV. These runs took the landed
circuit at commit afc5228 with int1 drawn and extracted. Started from both
integrators near ground with the supplies up, the reset_state deck, with
int1 as its schematic, stayed there at all eight corners that it ran
(int1 555 to 570 mV and int2 577 to 596 mV below vcm).

2 Cause
-------

While rst_n is low the C1 switches tie each int1 output to the opposite
summing node, which is also an ota1 input, so the input common mode
follows the output common mode. The NMOS of each switch conducts best near
ground. With both outputs low, the input pair and its tail are off, the
loads leave x1 near vdd, the second stage is off and its cascoded sinks
hold the outputs at ground. The CMFB trims the first stage through xm4,
which can only add current into x1, and R_in and R_dac1 cannot lift the
summing nodes against the sinks through the switch. A slow ramp brings
the sinks up before the pair can conduct, and the loop settles there.
int2 has the same state.

3 Fix
-----

The switches across C1 and C2 are PMOS alone, with their wells on the
summing nodes (xswpn and xswnn are removed from both integrators, and the
rst inverter from int1). A PMOS switch opens when the common mode falls
below its threshold, so the summing nodes are then pulled up by R_in and
R_dac1 (R2 and R_dac2 in int2) until the input pair conducts, and the
loop leaves the low state. The NMOS had added little to the on-resistance
at slow, where the hold binds.

4 Results
---------

With the PMOS switches the startup_ramp and reset_state decks reach the
normal state at every corner and crossing that they ran (typ, slow, fast
and the seven crossing corners), with the int1 output common mode within
36 mV of vcm and the int2 output common mode within 70 mV. The hold after
the slow ramps equals the hold of the 20 ns ramp at each corner. The figures with the final int1 of
this change are in the datasheet (Section 3.4) and the crossing table.
