# Meitrak

Meitrak is a second-order continuous-time sigma-delta modulator IP in IHP
SG13G2. It runs from 1.2 V at 64 MS/s and converts a 500 kHz band at an
oversampling ratio of 64, for the supply-current telemetry of a power
manager that sits beside loud logic. The loop filter is two fully
differential active-RC integrators with 1-bit NRZ resistor DACs. Its excess
loop delay, set near half a clock period by a pin-selected delay line, is
measured in every period by control logic, and the missing DAC2 charge is
stored on Cc and returned through Rc into the second integrator. While
rst_n is low, switches across the integrating capacitors hold the loop
filter at zero, and the release of rst_n is taken on a clock edge.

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

The table below holds the figures of the sign-off run of commit 5d6c047
(`.ci/run` on a clean clone with an empty HOME, under `taskset -c 0,1`).
Every figure comes from the schematic with estimated wire loads. Nothing is
extracted yet. Rows that are not met, and every part not built yet (the
model, the logic bench, the flow, the int1 layout and the planted faults),
are listed in `signoff/pending` with their reasons.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| ota1_gain (dB) | 55 min | 59.0 | 58.2 | 58.5 |
| ota1_ugf (MHz) | 150 min | 215 | 233 | 177 |
| ota1_pm (deg) | 60 min | 70.9 | 73.2 | 67.5 |
| ota2_pm (deg) | 60 min | 65.4 | 64.5 | 63.6 |
| cmfb1_pm / cmfb2_pm (deg) | 45 min | 64.4 / 75.8 | 65.9 / 79.6 | 63.4 / 74.1 |
| replica_pm (deg) | 60 min | 65.8 | 65.7 | 69.3 |
| noise (uVrms, 100 Hz to 500 kHz, .noise estimate) | 40 max | 32.8 | 31.6 | 37.8 |
| dc_tracking (FS) | 0.02 max | 0.0000 | 0.0010 | 0.0012 |
| int1_swing / int2_swing (%) | 80 max | 47.1 / 23.3 | 50.0 / 23.2 | 64.7 / 37.3 |
| loop_delay (Ts) | 0.45 to 0.55 | 0.507 | 0.497 | 0.501 |
| comp_charge (%, worst setting and category) | 10 max | 15.95 (not met) | 23.48 (not met) | 10.83 (not met) |
| comp_charge_mismatch (%, typ samples 1 to 3) | 10 max | 15.69 / 13.06 / 19.27 (not met) | | |
| function_typ, SINAD of 160 clocks, -6 dBFS (dB) | 40 min | 54.7 | | |
| power (mW) | 5 max | 1.85 | | |

Ten mismatch samples of ota1 at typ met every ota1 row (gain 59.0 dB, UGF
208 MHz and phase margin 70.6 deg at the worst). The compensation charge
is short at the settings nearest 0.1 Ts, by a fixed time of the window and
a ratio error of the sources. Its repair is the next piece of work.

Every loop run finished on its first try. The CPU seconds of the loop runs
in that run were: stability 1271 (typ), 1134 (slow) and 1243 (fast), comp
641, 577 and 674, the three comp mismatch samples 356, 353 and 350, and sine
893 at typ, 7492 s in all (125 minutes). The whole `.ci/run` took 64
minutes on two cores.

## Use

The main job runs the whole loop on transistors at the typical corner with a
-6 dBFS sine, and prints its SINAD, power and loop delay. It takes about
15 CPU minutes:

    make loop

The unit tests of the measurement code run with:

    make test

`make blocks` runs the design benches that no row names (start-up,
comparator, compensation block, delay line, control logic and the loop
pilot) at typ, slow and fast.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`,
Yosys with read_slang, Python 3 with NumPy and pytest, and the sign-off
command `signoff`. `signoff run signoff/meitrak.toml` judges every row of
the specification over the corners. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`, which `.ci/run` prints.
