int1: wider input pair and the ota1 phase margin
================================================

1 Seen
------

The first noise sizing of ota1 (input pair 96u/1u, loads 120u/1.5u, 5 kOhm
under each CMFB trim device, Miller capacitors unchanged at 27u x 27u) gave
25.3, 25.1 and 27.9 uVrms, but the ota1 loop margin fell to 60.9 degrees at
typ and 58.3 degrees at fast, so the ota1_pm row failed at fast.

2 Cause
-------

The runs below each change one thing against that first sizing (ota1 bench,
signoff sim, schematic, --samples 0, eld_comp and eld_bias in the bench).
The loads and the trim resistors moved the margin by less than one degree.
The pair set it. A wider pair raises gm1 and the crossover, and a longer one
lowers the crossover but adds gate capacitance, which costs as much phase
(128u/1u gave 56.6 degrees at 176 MHz).

============  ============  ======  ==============  ==============
Input pair    Miller cap    Rz      typ UGF, PM     fast UGF, PM
============  ============  ======  ==============  ==============
96u/1u        27u x 27u     3u      206, 60.9       176, 58.3
64u/0.7u      27u x 27u     3u      223, 70.1       189, 67.1
64u/1.4u      27u x 27u     3u      160, 66.7       140, 62.8
128u/0.7u     27u x 27u     3u      250, 57.7       213, 56.3
128u/1u       28u x 28u     3u      206, 58.7       176, 56.6
128u/0.7u     29u x 29u     3u      238, 63.6       198, 62.5
128u/0.7u     29u x 29u     4u      310, 52.5       241, 61.4
128u/0.7u     31u x 31u     3u      228, 69.2       184, 68.4
============  ============  ======  ==============  ==============

The second line is the original pair, the third fails the UGF row at fast,
and the longer nulling resistor (4u) fell to 49.1 degrees at slow.

3 Fix
-----

The pair is 128u/0.7u, twice the gate area of the original, and the Miller
capacitors are 31u x 31u (1.44 pF). At slow the same sizing gave 236 MHz and
70.1 degrees. The halved Miller capacitor fault now gives 41.5, 44.3 and
39.8 degrees at typ, slow and fast (ota1 bench on a patched copy of commit
45e5881).
