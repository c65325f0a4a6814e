Whole loop: transient stops on a too small time step
=====================================================

Seen
----

Most whole-loop runs of the first landing stopped once with "timestep too
small ... trouble with node vdd" and were repeated on a shifted time grid,
which doubled their CPU time. Every nominal comp run of that landing's
sign-off run stopped on both tries, so comp_charge had no figure.

The step cap was tried on the loop itself, on the pilot deck at the fast
corner (commit 6507043 with the loop transient given a maximum step, dsel =
16, 60 clocks, Gear, trtol = 30), over several first steps of tran (the time
grid) and both matrix solvers. The runs were made by hand in one folder with
the deck that signoff wrote.

===============  ==============  ===============  =======  ===================
Maximum step     Time grids      Solver           Stops    Time points
===============  ==============  ===============  =======  ===================
200 ps           350 to 500 ps   KLU, SPARSE      2 of 8   17150
100 ps           300 to 500 ps   KLU (5 grids)    0 of 5   19620
100 ps           350 to 500 ps   SPARSE (3)       0 of 3   19620
===============  ==============  ===============  =======  ===================

The two stops with the 200 ps cap (350 ps grid with KLU, 450 ps grid with
SPARSE) came at the same point of a period, 0.329 Ts after a clk0 edge and
about 0.4 ns before the DAC edge, after six steps of 200 ps and one of
132 ps. The step then collapsed to 2.5e-22 s at node vdd.

Cause
-----

Across the quiet part of a period the step grows to the cap. A long step
taken into the start of the next fast edge in the delay path fails Newton,
and the step collapses instead of recovering. The supply node is the
stiffest node of the deck (0.5 Ohm of board and 4.8 pF of local decoupling,
2.4 ps), so ngspice names it.

Fix
---

Every loop transient caps its step at 100 ps and runs once; a stop is a
bench failure. With 100 ps the runs took 14 % more time points than with
200 ps and about the same CPU time. KLU
took 263 to 283 CPU seconds for the 60 clocks and SPARSE 282 to 288, so the
loop benches use KLU (never for .noise).
