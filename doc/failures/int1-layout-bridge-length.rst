int1 layout: bridges that lengthened one bus of a pair
======================================================

1 Seen
------

The first extraction of the mirrored int1 layout (`make layout`, before it
was committed as 16bb2b4) gave 148.8 and 148.6 fF on x1p and x1n and
258.9 and 259.0 fF on outp and outn, but 125.9 fF on sp against 111.5 fF on
sn (12.9 %). Of the difference, 5.5 fF was sp coupling to zn and 5 fF to vss.

2 Cause
-------

Each net has a Metal4 bus on both sides of the axis, joined by a Metal5
bridge across it. The bridge ran at the middle join of the left bus. On the
left, sp joins the input resistors, the reset switches and C1. Its right bus
only takes the C1 units of the mirror half, which sit above y = 447 um. The sp
bridge at y = 295 um stretched that right bus by about 150 um past the zn
and vss buses, while the sn bridge stayed within both of its buses.

3 Fix
-----

First attempt (commit 16bb2b4): the bridge takes the left join nearest to
the span of the right bus. sp and sn then read 111.9 and 111.7 fF, but gp and gn still
differed by 1.2 fF (2.6 %), because no gate track of the quad on one side
lies inside the span of the other.

Second attempt, kept: the bridge runs at the middle of the span that both
buses of the net already cover, moved up by one track when another bridge
holds that height. No bus of a pair is lengthened.

4 Results
---------

At commit f4f4262 the pairs read 112.3 and 112.3 fF (sp/sn), 148.4 and
148.5 fF (x1p/x1n) and 258.9 and 258.9 fF (outp/outn), and gp/gn, zp/zn,
s4p/s4n and lrp/lrn agree within 0.01 fF. DRC and LVS stayed clean.
