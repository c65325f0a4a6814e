Loop model: input sampled late in the Verilator build
=====================================================

Seen
----

The first Verilator build of the loop model gave 37.5 to 43 dB of SNDR at
-6 dBFS with ideal OTAs and no noise (nominal parameters, 2^16 clocks),
while the same sources in Icarus gave 68.1 dB and a sampled-data loop in
numpy 68.5 dB over 2^14 clocks. A DC input gave the right weighted mean,
and the in-band floor was flat with skirts around the tone.

Cause
-----

Verilator 5.046 rounds $realtime to whole nanoseconds when it is read
inside a task. The state update read the time itself, so it advanced only
to the last whole nanosecond at every step and event, and the input was
taken up to two input steps late, at instants set by the DAC edges. Icarus
returns the exact time in the same place.

Fix
---

Every caller passes $realtime into the state update as an argument. The
Verilator build then gave 68.0 dB over 2^14 clocks (Icarus 68.1 dB), and
70.0 dB with the nominal parameters over 2^16 clocks.
