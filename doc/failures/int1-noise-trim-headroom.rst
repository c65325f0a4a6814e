int1: source resistors of the CMFB trim devices
===============================================

1 Seen
------

With 5 kOhm of rppd under each ota1 trim device (xm4p, xm4n) and 7.5 kOhm
under the CMFB diodes, the operating point at fast left xm4p with 0.243 V
across it against a saturation voltage of 0.229 V, and the int1 common-mode
loop margin fell from 63.0 degrees before the noise sizing to 56.6 degrees
(cmfb bench at fast, schematic, --samples 0, input pair 128u/0.7u and
1.44 pF Miller capacitors).

2 Cause
-------

At fast the common-mode loop asks 36 uA of each trim device, so 5 kOhm drops
0.18 V, and x1 sits only 0.41 V under vdd there. The lower common-mode
margin with the larger resistor (table below) was not analysed further.

3 Fix
-----

The source resistors are 3 kOhm (xr4p, xr4n) and 4.5 kOhm (xr10, xr11).
xm4p then keeps 0.308 V against 0.226 V at fast. The trim's flicker falls by
about 3.5 times in power instead of 6, which costs 0.5 uVrms at fast.

==========================  ==================  ==================
Figure (typ, slow, fast)    5 kOhm              3 kOhm
==========================  ==================  ==================
noise (uVrms)               24.3, 24.2, 26.4    24.5, 24.4, 26.9
int1 CM loop PM (deg)       58.6, 61.1, 56.6    60.0, 62.2, 58.4
==========================  ==================  ==================

Note that the output common mode of int1 sits 39 mV (3 kOhm) to 43 mV
(5 kOhm) under vcm at slow and 15 to 17 mV over it at fast, against 29 mV
under and 18 mV over before the noise sizing. The gain of the CMFB sets this
error and was not changed.
