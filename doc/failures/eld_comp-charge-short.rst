eld_comp: compensation charge short by a fixed time
===================================================

Seen
----

The sign-off run of commit 5d6c047 (schematic) gave the worst category of
each setting below, from the setting nearest 0.1 Ts to the one nearest
0.5 Ts. The row (10 %) was missed at every corner, and the three mismatch
samples at typ read 15.69, 13.06 and 19.27 %.

=========  ========  ========  ========  ========  ========
Corner     0.1 Ts    0.2 Ts    0.3 Ts    0.4 Ts    0.5 Ts
=========  ========  ========  ========  ========  ========
typ        -15.95 %  -9.81 %   -7.87 %   -6.95 %   -6.42 %
slow       -23.48 %  -13.45 %  -11.57 %  -10.21 %  -9.40 %
fast       -10.83 %  -5.77 %   -4.53 %   -3.98 %   -3.16 %
=========  ========  ========  ========  ========  ========

A straight line through the first and last setting of each corner gives a
fixed shortfall of about 210 ps at typ, 330 ps at slow and 145 ps at fast,
and a ratio error of about -3.7, -5.2 and -1.3 %.

Cause
-----

rise_ff and fall_ff were clocked by dout and doutb, while the DAC2 switch
gates hung on the same nets. The DAC2 output crossed 166 ps after dout at
typ (stability run of the first landing), and more at slow, where the
dfrbp_1 output had a 20 to 80 % rise of over 200 ps under the switch gates.
The DAC2 output also crosses late within the gate edge, because the NMOS
switch, whose source sits at vrefn, only conducts near the top of its gate
swing at ss and 0 C. In a run of the DAC alone at slow (not a project
bench) d2n began to fall 74 ps after its gate had passed 80 % of vdd.

Fix
---

The DAC2 switch gates are driven by their own two-inverter buffer from d
and db, and the dac cell holds a copy of that buffer with dummy DAC2
switches as its load (stopr, stopf). eld_ctrl takes these as stop_rise and
stop_fall, and each passes one sg13g2_dlygate4sd1_1 before it clocks
rise_ff or fall_ff. The copy makes the stop follow the DAC2 gate edge over
the corners.

The delay cell makes up the rest. Before it was added, the ctrl testbench
put the window 95 ps (typ) and 183 ps (slow) short of the DAC2 output
crossing (schematic). About 83 ps of that at slow is the late NMOS switch
of the DAC2 output, and about 100 ps is the open path, which is slower than
the close path once the stop clock has a sharp edge. With the cell the
ctrl testbench gave +38.3 ps at typ, +26.2 ps at slow and +39.7 ps at
fast, a window slightly long, as before the change (schematic).

The source and sink widths of eld_comp were raised by 3.5 % over the
replica copies in eld_bias, the mean of the ratio errors above.

Results
-------

The comp bench on commit 154c04d (typ and slow) and 00558fb (fast, same
circuits) gave, on the schematic, the worst category of
each setting below, with t_off and g from the fit of
Q = 2 I_DAC2 (tau_d - t_off)(1 + g) over the five settings.

=========  ========  ========  ========  ========  ========  ======  =======
Corner     0.1 Ts    0.2 Ts    0.3 Ts    0.4 Ts    0.5 Ts    t_off   g
=========  ========  ========  ========  ========  ========  ======  =======
typ        +2.79 %   +2.01 %   +1.12 %   -0.77 %   -0.75 %   -20 ps  -0.62 %
slow       -1.90 %   +0.79 %   -0.76 %   -2.24 %   -2.50 %   -33 ps  -1.43 %
fast       +5.82 %   +4.01 %   +2.90 %   +2.47 %   +1.65 %   -31 ps  +1.25 %
=========  ========  ========  ========  ========  ========  ======  =======

The settings were 0.110, 0.198, 0.305, 0.393 and 0.506 Ts at typ,
0.118, 0.210, 0.286, 0.398 and 0.495 Ts at slow and 0.097, 0.210, 0.301,
0.406 and 0.501 Ts at fast. The worst figure was 2.79 % at typ, 2.50 % at
slow and 5.82 % at fast, so the row is met at every corner. The charge
left at the next clk0 edge was at most 0.04 % (typ), 0.68 % (slow) and
0.07 % (fast). The fit puts the window 20 to 33 ps long at every corner,
slightly beyond the 30 ps aimed at for slow and fast, and the ratio error
within 1.5 %. At fast the charge after a repeat is the largest and grows
towards the short settings, which points to a fixed charge per transition
of the ota2 offset kind rather than a window error.

With bench windows of exactly 0.1, 0.3 and 0.5 Ts, comp_block on commit
0cabcfc at typ (schematic) gave a worst error of 2.46 % against the I_DAC2
of the corner, +1.6 to +2.5 % at 0.1 Ts and -1.5 to +1.1 % at 0.5 Ts, with
tau = 0.66 ns and a residue of 0.014 %. The block alone thus shows no
ratio error of note after the trim. The cause of its excess of about 2 %
at 0.1 Ts was not looked into.

Offset of ota2
--------------

After a repeat RST3 leaves Cc at vcm, and the dump ends at the int2
summing node, so the offset of ota2 adds V_os/(2 Delta V_Cc) to every such
transition. Delta V_Cc is 49 mV at 0.1 Ts, so each millivolt is about 1 %.
The kit's mismatch parameters (sigma of the threshold 3.9 mV um for
sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos, divided by the root of the
gate area) give the estimate below for the present ota2. The load and trim
contributions are referred to the input by an assumed g_m ratio of 0.6 and
0.2.

===========================  ==============  ==================
Pair                         Size            sigma at the input
===========================  ==============  ==================
input, xm1p and xm1n         32u / 0.5u      1.38 mV
loads, xm3p and xm3n         35u / 0.5u      0.45 mV
CMFB trim, xm4p and xm4n     8u / 0.5u       0.31 mV
total                                        1.48 mV
===========================  ==============  ==================

Reaching 0.5 mV would need about 16 times the input pair area (near
250 um^2 a device), which adds about 1 pF of gate capacitance to each
summing node against C2 = 2 pF. ota2 holds its 250 MHz and 60 degrees as
loaded with little margin (264 MHz at fast, 63.4 degrees at slow), so the
pair was not resized in this revision, and the mismatch samples below carry
the 1.5 mV offset.

Mismatch samples
----------------

The comp bench with three mismatch samples at typ (settings nearest 0.1
and 0.5 Ts, commit 00558fb, schematic) gave the figures below. The row is
met in every sample.

========  ============  ======  =======  ==========================
Sample    Worst         t_off   g        Categories without a case
========  ============  ======  =======  ==========================
1         +5.41 %       -28 ps  +0.55 %  none
2         +2.69 %       +15 ps  +1.50 %  rise after a repeat
3         -5.22 %       -4 ps   -5.06 %  rise after a repeat, fall
                                         after a transition
========  ============  ======  =======  ==========================

Sample 3 is short by the same fraction at both settings, so its error is a
ratio error of the sources and sinks. The sinks are the weak point: at
1.035u by 4u the threshold mismatch of a pair is about 2.7 mV, which gives
about 2.7 % of current at one sigma for a g_m/I near 10 per volt. Sample 1 is long after a repeat, most
at 0.1 Ts, as the ota2 offset predicts. The samples run only 24 periods a
setting, so a category can go without a transition, as in samples 2 and 3.
