Loop model: integrator peaks below the transistors
==================================================

Seen
----

In the stability run at typ (`signoff sim signoff/meitrak.toml stability
--corner typ`, commit 0b6f106, int1 extracted) the transistors reached
49.56 % of the int1 linear swing and 22.97 % of the int2 swing, while the
model on the same input, setting and record reached 43.35 % and 16.52 %.
The weighted means agreed within 0.0001 FS.

Cause
-----

The model's equations were driven, period by period, with the bits and
DAC2 edge times of that transistor run, and restarted at every clk0 edge
from the transistor states (a numpy copy of the equations, outside the
project). The states at the next clk0 edge agreed within 10 mV rms on
int1 and 8 mV rms on int2, but the error was concentrated in the 0.1 Ts
after each DAC transition, and both transistor peaks fell there (phase
0.56 and 0.59 of the period). At each transition both outputs move about
30 to 45 mV against their new slope for about a nanosecond and then
return to the model's path.

A current step into a summing node flows through the integrating
capacitor into the output's load before the OTA can answer, so the output
first moves against the integration. The model's OTA was a single pole
driving an ideal output, which has no such term. On int1 the step is the
DAC1 current, and on int2 it is the DAC2 current with the much larger
dump of Cc through Rc. A current step of 25 uA a side into the summing
nodes of the loaded integrators (ota1 and ota2 bench circuits, typ) gave
a bump of 16.5 mV on int1 and 20.5 mV on int2, peaking 0.77 and 0.97 ns
after the step, close to each integrator's closed-loop time constant
(0.76 and 1.10 ns).

Fix
---

The model's output is now its OTA state minus a bump, the summing current
through s tau/(1 + s tau)^2 with the integrator's own tau, scaled so that
its peak is z times the current step. z1 and z2 are measured at each
corner by the current step above (325 and 405 ohm at typ). With them the
period-by-period run reproduced the transistor peaks within 1.4 points of
swing on int1 and 2.5 on int2, and the closed loop with the typ
parameters read 48.1 % and 21.9 %. The model also samples its extremes
at every model step (0.125 ns) instead of every 1.95 ns, which alone
moved the peaks by about 1 %.

The stability bench prints the difference of each peak as
model_int1_peak_delta_pts and model_int2_peak_delta_pts. The same model
with its block runs against the stability run at fast of the same commit
(run again outside the sign-off from that run's netlist) read 54.69 %
against 67.63 % on int1 and 23.36 % against 29.53 % on int2, 12.9 and 6.2
points low, where the transistors' int1 peak came from a rare excursion of
the bit pattern (failure note on the int1 swing at fast). The slow run of
the same commit read 2.49 and 1.18 points. No row judges the difference
yet, and the fast corner is listed in the pending list.

In the sign-off run of commit cc2aa63, after the ota1 change of that
revision, the differences read 0.6 and 1.0 points at typ and 2.5 and 1.0
at slow, but the model's int1 peak at fast read 9.8 points above the
transistors' (65.8 against 56.1 %), the model's own bits reaching an
excursion that the transistors' record did not. With -0.25 and +0.3 FS at
the input at fast (`make dc-runs`, commit 44e2a9c) the int1 peaks agreed
within 0.75 and 0.85 points. The fast corner stays in the pending list.
