Comp bench: a category of transition missing in a 16-clock setting
==================================================================

Seen
----

With five settings of 16 clocks and the landed sine of 0.5 FS at fs/256,
the input stays on one side of zero within a setting, and the rise after a
repeat is nearly absent. The bench now fails when a category has no
transition at a setting or fewer than three over the sweep, so the stimulus
was changed. The first stimuli tried on transistors (comp bench, schematic
blocks with int1 extracted) all failed that check:

==========================  ======================================================
Sine                        Result
==========================  ======================================================
fs/32, 0.5 FS, zero         typ: no rise after a transition at 0.11 Ts, none after
crossing mid-setting        a transition of either sign at 0.21 Ts; slow: no rise
                            after a transition at 0.41 Ts
fs/16, 0.4 FS               typ: none after a transition at 0.21, 0.29 and
                            0.40 Ts; slow and fast: one category missing at one
                            setting; two of three mismatch samples at typ failed
==========================  ======================================================

Cause
-----

Near zero input the loop on transistors makes runs of two equal bits
(0011 at typ between 0.2 and 0.4 Ts, for example 1100001100110011 in the
0.40 Ts setting of the fs/16 run), so an isolated bit, which a transition
after a transition needs, appears only where the input is well away from
zero. A slow sine gives one sign in a setting, and an fs/32 sine at 0.5 FS
gives runs of up to six bits that int1 carries from the input. The loop
model with nominal parameters does not show the runs of two and gave far
fewer misses for the same stimuli, so the choice was made on transistors.

A short bench with the three middle settings (0.2, 0.3 and 0.4 Ts) at typ,
run on six stimuli, gave the least count of any category in any setting
below.

==============  ===========
Sine            Least count
==============  ===========
fs/8, 0.6 FS    0
fs/16, 0.6 FS   0
fs/16, 0.8 FS   1
fs/24, 0.5 FS   0
fs/32, 0.7 FS   0
fs/12, 0.6 FS   2
==============  ===========

Fix
---

The comp bench drives 0.6 FS at fs/12, which crosses zero two or three
times in every setting at another phase in each. The two periods before a
setting give the history of its first transitions, whose charge the
setting's own window delivers, so every setting judges 16 transitions or
quiet periods instead of 14.

The comparator's memory of its last decision was removed at the same time
(failure note on the comparator memory), which was thought to cause the
runs of two. It was 1.5 mV at slow and 6.0 mV at fast, so it explains
part of them at most. With the new comparator and this stimulus, the comp
bench (schematic blocks, int1 extracted) judged every category at every
setting at typ, missed one category at one setting at slow (no fall after a
transition at 0.516 Ts) and six at fast, and missed one or two in each of
the three mismatch samples at typ. The charge of every category that
occurred stayed within 4.0 % nominal and 5.9 % in the samples.

A later round (scratch benches of the same loop deck, schematic blocks
with int1 extracted, one run a corner, settings of 16 clocks) drove a
square wave or a trapezoid of one cycle a setting, positive in the first
half, so that every setting holds both sides of zero at about a third of
full scale or more, where isolated bits come. The table gives the count of
pairs of a setting and a category with no transition, counted from the
printed bits of each setting and the two periods before it; no category
had fewer than three transitions over a sweep. The sine row is the comp
bench of the sign-off run of commit eb41f22.

====================================  =====  =====  =====
Stimulus, clocks of settling          typ    slow   fast
====================================  =====  =====  =====
sine, fs/12, 0.6 FS, 16               0      1      6
square, +-0.35 FS, 16                 3      0      0
square, +-0.45 FS, 16                 0      0      2
trapezoid, +-0.4 FS, 3 Ts ramps, 8    0      1      2
trapezoid, +-0.5 FS, 3 Ts ramps, 8    1      0      4
====================================  =====  =====  =====

At fast, and at typ at the two longest settings, the loop still makes runs
of four to six equal bits after each step of the input, and a setting of 16
clocks holds about eight transitions for four categories, so some pair is
missed at some corner whichever stimulus is used: 2 of the 60 pairs of the
three corners at best. The
comp bench now drives the square wave of +-0.45 FS, the least count of
gaps, with 8 clocks of settling. In the sign-off run of commit 5f9b1e9 it
left the same 2 gaps at fast and none at typ and slow, and 1, 1 and 0 in
the three mismatch samples at typ.

A gap no longer stops the bench. category_gaps counts the categories with
no transition at a setting or fewer than three over the sweep, the bench
prints each gap, and the project rows comp_categories and
comp_categories_mismatch hold it to zero, so the charge of the categories
that did occur is still measured and judged. The stimuli above, the scan
of six more and the square and trapezoid round are the attempts so far.
Longer settings would judge more transitions but do not fit the CPU budget
of the comp runs (simulation cost document, Section 4), so both rows stay
in the pending list with their counts from the sign-off run.
