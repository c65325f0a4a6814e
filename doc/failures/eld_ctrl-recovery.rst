Control logic: RST2 released too close to the window clock
==========================================================

Seen
----

The first ctrl testbench run at typ gave ``recovery_margin_ns = 0.211``
(schematic), against the 0.3 ns that the architecture asks between the
release of RST2 and the clk0 edge at the window flip-flop. clk0 then passed
one short delay cell (dlygate4sd1_1) and a buf_4 after the divider.

Cause
-----

The release runs from the clk edge through one OR and one AND gate, about
0.24 ns. The clk0 edge runs from the same clk edge through the divider's
clock-to-Q, the delay cell and the buffer, about 0.45 ns. The difference
was too small, and it shrinks further at the fast corner.

Fix
---

clk0 now passes dlygate4sd3_1 and dlygate4sd2_1 before the buffer. The
ctrl testbench gave a margin of 0.606 ns at typ, 0.863 ns at slow and
0.503 ns at fast (schematic). RST2 is asserted about 0.9 ns earlier
relative to clk0, at 0.69 Ts, which still leaves the longest loop delay
(0.55 Ts plus the retiming flip-flop) well inside the window.
