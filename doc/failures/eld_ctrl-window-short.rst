Control logic: charge window short at the slow corner
=====================================================

Seen
----

The ctrl testbench (schematic) gave a window error of -36.2 ps at typ,
-14.9 ps at fast and -66.1 ps at slow, with 12 fF on up and dn. The window
was shorter than the time from the clk0 edge to the dout or doutb edge at
every transition. The architecture allows 60 ps for the logic and the
switch thresholds together. An earlier run with 6 fF on up and dn gave
-10 ps at typ.

Cause
-----

The window opens when up or dn rises and closes when it falls. The final
gates were sg13g2_nor3_1, whose output rises through three PMOS in series
and falls through one NMOS. At typ the open path took 380 ps from clk0 and
the close path 344 to 348 ps from the dout edge. The difference grows with
the load on up and dn, which is the gate capacitance of the compensation
switches.

Fix
---

The final gates are sg13g2_nor3_2, the double-strength cell with the same
topology and transistor count, so both edges still pass the same cell
type. The ctrl testbench then gave +9.8 ps at typ, +21.0 ps at slow and
+9.0 ps at fast (schematic), with the window now slightly long.
