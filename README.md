# Meitrak

Meitrak is a second-order continuous-time sigma-delta modulator IP in IHP
SG13G2. It runs from 1.2 V at 64 MS/s and converts a 500 kHz band at an
oversampling ratio of 64, for the supply-current telemetry of a power
manager that sits beside loud logic. The loop filter is two fully
differential active-RC integrators with 1-bit NRZ resistor DACs. Its excess
loop delay, set near half a clock period by a pin-selected delay line, is
measured in every period by control logic, and the missing DAC2 charge is
stored on Cc and returned through Rc into the second integrator.

```
            R_in            R2             +-----------+
  inp/inn --/\/\--+--[int1]--/\/\--+--[int2]--| comparator |--q--+
                  |                |  ^       +-----------+     |
           R_dac1 |         R_dac2 |  | Rc, MD      ^ clk0       | cmp
                  |                |  |             |            v
  d1p/d1n --------+  d2p/d2n ------+  +--[eld_comp] |       [eld_ctrl]--dout, clk0
      ^                 ^                ^  up dn   |        ^  |  |
      |                 |                |  md rst3 +--------+  |  | clk0
      +------[dac]------+                +----------------------+  v
               ^  dout, doutb                    [delay_line] clkd  (dsel[4:0])
```

The blocks are hand-written SPICE subcircuits in `spice/`, one a file. The
control logic is SystemVerilog in `rtl/`, synthesised to sg13g2 standard
cells and simulated as their transistors inside the loop. The datasheet is
`doc/datasheet.rst`.

## Results

The table below holds the figures of the last sign-off run of this tree
(`signoff run signoff/meitrak.toml`, run by `.ci/run`). Every figure comes
from the schematic with estimated wire loads. Nothing is extracted yet.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| ota1_gain (dB) | 55 min | 60.3 | 59.2 | 59.9 |
| ota1_ugf (MHz) | 150 min | 207 | 221 | 173 |
| ota1_pm (deg) | 60 min | 68.3 | 70.4 | 65.6 |
| ota2_pm (deg) | 60 min | 65.7 | 63.4 | 64.8 |
| cmfb1_pm / cmfb2_pm (deg) | 45 min | 73.5 / 62.7 | 74.6 / 62.4 | 72.7 / 61.9 |
| replica_pm (deg) | 60 min | 66.5 | 65.7 | 70.2 |
| noise (uVrms, 100 Hz to 500 kHz, .noise estimate) | 40 max | 32.9 | 31.8 | 37.8 |
| dc_tracking (FS) | 0.02 max | 0.0002 | 0.0016 | 0.0018 (1) |
| int1_swing / int2_swing (%) | 80 max | 51.5 / 27.2 | 48.7 / 21.9 | 89.8 / 44.7 (1) |
| loop_delay (Ts) | 0.45 to 0.55 | 0.506 | 0.496 | 0.501 (1) |
| comp_charge (%) | 10 max | not run | stopped | not run |
| comp_charge_mismatch (%, typ samples 2 and 3) | 10 max | 9.3 / 9.0 | | |
| function_typ, SINAD of 352 clocks, -6 dBFS (dB) | 40 min | 59.6 | | |
| power (mW) | 5 max | 1.87 | | |

The figures come from the sign-off run of commit caa8a4a (`.ci/run` on a
clean clone), except those marked (1), which come from a single run of the
stability bench at the fast corner on commit 05a37b1 (`signoff sim`). The
int1 peak at fast falls in the recovery from power-up and misses its row. Ten mismatch samples of ota1 met every ota1 row. The fast
stability run of that run stopped in its delay probe on a time limit that
has since been raised, the typical comp run and mismatch sample 1 stopped
there too, and the slow comp run stopped in ngspice. Rows that
are not met or not run, and every part not built yet (the model, the logic
bench, the flow, the int1 layout and the planted faults), are listed in
`signoff/pending` with their reasons.

## Use

The main job runs the whole loop on transistors at the typical corner with a
-6 dBFS sine, and prints its SINAD, power and loop delay. It takes about
45 CPU minutes:

    make loop

The unit tests of the measurement code run with:

    make test

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`,
Yosys with read_slang, Python 3 with NumPy and pytest, and the sign-off
command `signoff`. `signoff run signoff/meitrak.toml` judges every row of
the specification over the corners. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`, which `.ci/run` prints.
