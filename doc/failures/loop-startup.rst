Whole loop: slow recovery after power-up
========================================

Seen
----

Whole-loop runs from a supply ramp (schematic, zero input, dsel = 0) showed
both outputs of int2 near 0 V for the first 100 to 150 ns after reset. int1
integrated the fixed DAC level of the reset state into its rail, and the
loop then took 46 clocks at typ and about 55 at slow to settle into a normal
bit pattern. The section probe of the loop benches, which started after 40
clocks, found no bit transition at slow, and the stability and comp benches
stopped there. A further run at slow with dsel = 20 oscillated at about 25
clocks a cycle. Its tau_d was 0.79 Ts, because the code had been chosen at
typ.

Cause
-----

The tail gate of ota2 is filtered by 51 kOhm and 1.35 pF (69 ns), which the
common-mode margin of ota2 needs. Until that node charges, the ota2 tail is
off, its first stage sits at vdd and the second stage holds both outputs at
ground. The loop has no quantizer decision that means anything in that
time, so int1 runs into its rail and the second-order loop recovers from a
large state.

Fix
---

The filter capacitor is 0.3 pF. The ota2 common-mode margin fell from 66 to
62 degrees (cmfb bench, slow, typ and fast), ota2 kept 63 to 66 degrees
differential margin, and the int2 outputs were near 0.25 V at 60 ns in the
slow run. The probe of the loop benches now starts after 60 clocks, past
the recovery at every corner seen so far. A faster start-up (an integrator
reset held until the bias settles) is left for a later revision.
