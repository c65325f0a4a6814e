int1: swing share at fast depends on the bit pattern
====================================================

1 Seen
------

After the noise sizing of ota1 (input pair 128u/0.7u, 1.44 pF Miller
capacitors) and the drawn int1, the stability bench at fast read an int1
peak of 80.3 % of the linear swing, against the row's 80 % (signoff sim,
--samples 0, commit 3eed2bf with the merged extracted int1). The same bench
had read 64.7 % in the sign-off run of commit 5d6c047.

2 What was run
--------------

Each run below is the stability bench at fast, one `signoff sim` run each,
with int1 extracted and merged as in the sign-off configuration, on commit
3eed2bf (first line), variants of commit 65461ef (second and third) and
that commit with the resized ota2 (last). The per
period column gives the largest differential int1 output of the 99th
percentile period and of the mean period, read from the saved waveform of
each run over the 256 recorded clocks.

=================================  ==========  ======  ===========  ========
Variant                            int1 peak   Share   99th / mean  Linear
                                   (V, diff.)          (V, diff.)   swing
=================================  ==========  ======  ===========  ========
pair 128u, 1.44 pF, old ota2       0.490       80.3 %  0.412/0.176  +-0.611
pair 96u, 1.27 pF, old ota2        0.493       77.8 %  0.410/0.175  +-0.633
pair 64u, 1.1 pF, old ota2         0.410       65.9 %  0.349/0.172  +-0.622
pair 128u, 1.44 pF, new ota2       0.420       68.7 %  (not read)   +-0.611
=================================  ==========  ======  ===========  ========

The overshoot of the int1 output after each DAC edge was 42 to 46 mV
(differential) in the first three runs, so it does not explain the spread.
The mean period peak is the same in all of them. What differs is one rare
excursion, which appears or not with small changes anywhere in the loop:
the last run changed only ota2 and read 68.7 %.

3 Cause
-------

With +0.25 FS of DC input the second-order loop runs an idle pattern whose
longest run of equal bits, and so the largest int1 excursion, depends on the
exact loop state. At fast R C is 0.82 of nominal, which makes every
excursion 22 % larger than at typ. The sign-off bench is deterministic, so
it reports one draw of that excursion, between about 66 and 80 % here.

4 Fix
-----

The 128u pair and its Miller capacitors were kept, because the 64u pair
gave 47.2 degrees of int1 common-mode phase margin at fast and 31.95 uVrms
of noise, against about 58 degrees and 26.9 uVrms. Instead the int1 state is
scaled down at the same loop coefficients. C1 is 1.4 times larger (8.4 pF,
still four units a side, each 37.35 um square) and R2 in int2 is 1.4 times
smaller (2 x 15 k), so k2/k1 = R_dac1 C1 R2 / (R_dac2 Ts) is unchanged and
every int1 excursion is 1.4 times smaller. The integrator's noise is set by
R_in, R_dac1 and ota1, which do not change. The heavier R2 load lowers the
ota1 gain, and the larger C1 moves the int1 loop, so both are part of the
ota1 rows in the failure note on the int1 crossing margins.

5 Results
---------

The table below gives the stability bench at fast on the extracted int1
with C1 and R2 scaled and the ota1 bias of the failure note on the
constant-gm bias (commit 50d4b27, which differs from the final tree only in
the width of the int1 reset switches). STABILITY_INPUT_FS sets the DC input
of the bench, and `make dc-runs` runs the two inputs outside the sign-off.
The linear swing read by the bench is +-0.611 V differential in every run.

=========  ==========  ======================================================
Input      int1 share  Command
=========  ==========  ======================================================
+0.25 FS   48.15 %     `signoff sim signoff/meitrak.toml stability --corner
                       fast --samples 0 --out build/runs/stab_fast`
-0.25 FS   48.59 %     the same with STABILITY_INPUT_FS=-0.25
                       (--out build/runs/stab_fast_minus025)
+0.3 FS    49.23 %     the same with STABILITY_INPUT_FS=0.3 at commit 00ed4d0
                       (--out build/runs/stab_fast_plus030)
=========  ==========  ======================================================

All three inputs stay within the 60 % of the architecture's swing budget.
The share came down from 54.5 % and within a point of 80 %, less than the
factor of 1.4 alone would give, because the excursion still depends on
the bit pattern. The other rows of the +0.25 FS run held: dc_tracking
0.00109 FS, int2_swing 29.14 %, loop_delay 0.5022 Ts and model_agreement
0.000969 FS. Each run took 52 to 58 CPU minutes (cpu_s 3362, 3487 and 3096).

In the sign-off run of commit 8dc49ca the stability bench swept the
linear swing with the bias that eld_bias gives ota1 in the loop (about
26 uA at typ and more at fast from the constant-gm cell), where the runs
above used a fixed 20 uA. The linear range then read +-0.42 V at fast
instead of +-0.61 V, and the int1 peak read 69.3 % at +0.25 FS, within the
row's 80 % but not the 60 % of the architecture. The loop model read
70.3 % on the same input. The scaling by 1.4 is therefore not enough
against the linear range of ota1 as biased in the loop, and the item stays
in the pending list.

With the cross-coupled load of ota1 (failure note on the ota1 gain at low
supply and high temperature) the linear range reads +-0.45 V at fast, and
the int1 peak read 56.1 % at +0.25 FS in the sign-off run of commit
cc2aa63, and 54.7 % at +0.3 FS and 64.9 % at -0.25 FS with `make dc-runs`
at commit 44e2a9c. The -0.25 FS run misses the 60 % of the architecture,
and the item stays in the pending list.
