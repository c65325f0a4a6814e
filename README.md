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

The table below holds the figures of the sign-off run of commit 49e3a73
(`.ci/run` on a clean clone with an empty HOME, on this 8-core machine).
int1 is the drawn layout, extracted (capacitance only) with its fingers
joined, in every bench. The other blocks are schematics with estimated wire
loads, and the control logic is its synthesised netlist. Rows that are not
met, and every part not built yet (the model, the logic bench, the flow and
their planted faults), are listed in `signoff/pending` with their reasons.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| ota1_gain (dB) | 55 min | 59.6 | 58.6 | 59.1 |
| ota1_ugf (MHz) | 150 min | 209 | 214 | 174 |
| ota1_pm (deg) | 60 min | 66.3 | 67.8 | 65.0 |
| ota2_pm (deg) | 60 min | 71.7 | 73.8 | 67.9 |
| cmfb1_pm / cmfb2_pm (deg) | 45 min | 54.9 / 53.9 | 57.2 / 56.4 | 53.0 / 54.2 |
| replica_pm (deg) | 60 min | 65.8 | 65.6 | 69.2 |
| noise (uVrms, 100 Hz to 500 kHz, .noise estimate) | 40 max | 24.6 | 24.4 | 27.0 |
| dc_tracking (FS) | 0.02 max | 0.0005 | 0.0010 | 0.0011 |
| int1_swing / int2_swing (%) | 80 max | 52.8 / 24.6 | 50.7 / 21.1 | 78.5 / 30.3 |
| loop_delay (Ts) | 0.45 to 0.55 | 0.504 | 0.516 | 0.502 |
| comp_charge (%, worst setting and category) | 10 max | 4.17 | 5.14 | 2.99 |
| comp_charge_mismatch (%, typ samples 1 to 3) | 10 max | 1.38 / 3.04 / 8.03 | | |
| function_typ, SINAD of 160 clocks, -6 dBFS (dB) | 40 min | 52.5 | | |
| power (mW) | 5 max | 1.87 | | |

Every transistor row of the specification is met at every corner. Ten
mismatch samples of ota1 at typ met every ota1 row (gain 59.50 dB, UGF
198 MHz and phase margin 65.5 deg at the worst). The noise stretch row
(25 uVrms) is missed at fast. `signoff run signoff/int1.toml` ends in
SIGNOFF PASS: the drawn int1 has no DRC error, matches its schematic, and
holds the noise row alone (kind analog). Both planted faults of this
revision are caught: the halved ota1 Miller capacitor by ota1_pm, and a
crossed drain of the common-centroid input pair by LVS.

int1_swing at fast is met with little margin. Its peak comes from one rare
excursion of the bit pattern, which read between 66 and 80 % over small
changes of the loop (failure note on the int1 swing at fast). The block
benches at the crossing corners (doc/crossings.rst) found ota1's loop UGF
under 150 MHz at ss, 1.08 V, 100 C and its phase margin under 60 deg at
ff, 1.32 V, 0 C. Both are listed in `signoff/pending`, with the shortest
delay setting at slow (0.116 Ts against 0.10 Ts) and the start-up, which
now settles in about 400 ns after the supply ramp instead of 200 ns since
ota1 and ota2 were resized.

Every loop run finished on its first try. The CPU seconds of the loop runs
in that run were: stability 1664 (typ), 1520 (slow) and 1794 (fast), comp
888, 805 and 949, the three comp mismatch samples 476, 510 and 494, and
sine 1137 at typ, 10235 s in all (171 minutes). The whole `.ci/run` took
33 minutes on eight cores, with another run of two simulations sharing the
machine. It was not repeated on two cores in this revision (see the
simulation cost document).

## Use

The main job runs the whole loop on transistors at the typical corner with a
-6 dBFS sine, and prints its SINAD, power and loop delay. It takes about
15 CPU minutes:

    make loop

The unit tests of the measurement code run with:

    make test

`make blocks` runs the design benches that no row names (start-up,
comparator, compensation block, delay line, control logic and the loop
pilot) at typ, slow and fast. `make crossings` runs every block bench at the
crossing corners and writes doc/crossings.rst. `make layout` draws int1 into
build/ and extracts it, and is part of `make all`.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`,
Yosys with read_slang, KLayout (which draws int1 and runs the kit's DRC),
Magic and Netgen (extraction and LVS), Python 3 with NumPy and pytest, and
the sign-off command `signoff`. `signoff run signoff/meitrak.toml` judges
every row of the specification over the corners, and `signoff run
signoff/int1.toml` judges the drawn int1. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`, which `.ci/run` prints.
