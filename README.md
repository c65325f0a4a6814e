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

The table below holds the figures of the sign-off run of commit 20ac4ea
(`.ci/run` on a clean clone with an empty HOME, restricted to two cores of
this machine by `taskset -c 0,1`). int1 is the drawn layout, extracted
(capacitance only) with its fingers joined, in every bench. The other blocks
are schematics with estimated wire loads, and the control logic is its
synthesised netlist. Rows that are not met, and every part not built yet
(the model, the logic bench, the flow and their planted faults), are listed
in `signoff/pending` with their reasons.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| ota1_gain (dB) | 55 min | 59.6 | 58.6 | 59.1 |
| ota1_ugf (MHz) | 150 min | 208 | 212 | 173 |
| ota1_pm (deg) | 60 min | 65.9 | 67.4 | 64.6 |
| ota2_pm (deg) | 60 min | 71.6 | 73.8 | 67.8 |
| cmfb1_pm / cmfb2_pm (deg) | 45 min | 53.6 / 53.8 | 55.8 / 56.4 | 51.8 / 54.1 |
| replica_pm (deg) | 60 min | 65.8 | 65.6 | 69.2 |
| noise (uVrms, 100 Hz to 500 kHz, .noise estimate) | 40 max | 24.6 | 24.4 | 27.0 |
| dc_tracking (FS) | 0.02 max | 0.0005 | 0.0011 | 0.0013 |
| int1_swing / int2_swing (%) | 80 max | 53.5 / 24.9 | 48.7 / 20.6 | 67.6 / 28.6 |
| loop_delay (Ts) | 0.45 to 0.55 | 0.504 | 0.516 | 0.502 |
| comp_charge (%, worst setting and category) | 10 max | 4.06 | 5.16 | 3.07 |
| comp_charge_mismatch (%, typ samples 1 to 3) | 10 max | 2.87 / 1.36 / 7.39 | | |
| function_typ, SINAD of 160 clocks, -6 dBFS (dB) | 40 min | 54.2 | | |
| power (mW) | 5 max | 1.87 | | |
| startup_settle (ns, project row) | 200 max | 164.3 | 123.7 | 151.7 |
| reset_hold_int1 (mV, project row) | -10 to 10 | 0.46 | 8.95 | -3.11 |

Every transistor row of the specification is met at every corner. Ten
mismatch samples of ota1 at typ met every ota1 row (gain 59.50 dB, UGF
193 MHz and phase margin 65.1 deg at the worst). The noise stretch row
(25 uVrms) is missed at fast. `signoff run signoff/int1.toml` ends in
SIGNOFF PASS: the drawn int1 has no DRC error, matches its schematic, and
holds the noise row alone (kind analog). Both planted faults of this
revision are caught: the halved ota1 Miller capacitor by ota1_pm, and a
crossed drain of the common-centroid input pair by LVS.

The shortest delay setting at slow is 0.116 Ts against 0.10 Ts, and three
recorded attempts show that it needs a retiming stage faster than the kit's
flip-flops (failure note on the shortest setting). The block benches at the
crossing corners (doc/crossings.rst) found ota1's loop UGF under 150 MHz at
ss, 1.08 V, 100 C and its phase margin under 60 deg at ff, 1.32 V, 0 C, and
the compensation block bench above 10 % at ff, 1.08 V, 100 C. These are
listed in `signoff/pending`. int1_swing at fast is met, but its peak comes
from rare excursions of the bit pattern (failure note on the int1 swing at
fast).

Every loop run finished on its first try. The CPU seconds of the loop runs
in that run were: stability 1616 (typ), 1553 (slow) and 1902 (fast), comp
1012, 998 and 1217, the three comp mismatch samples 642, 670 and 673, and
sine 1058 at typ, 11340 s in all (189 minutes). The whole `.ci/run` took
5890 s (98 minutes) on the two cores.

## Use

The main job runs the whole loop on transistors at the typical corner with a
-6 dBFS sine, and prints its SINAD, power and loop delay. It draws and
extracts int1 and synthesises the control logic first, and takes about
15 CPU minutes:

    make loop

The unit tests of the measurement code run with:

    make test

The loop model runs any DC or sine input with a parameter file, either the
nominal one or one that the model bench wrote at a corner, and prints the
weighted mean, both integrator peaks and the SNDR:

    make model-run INPUT=sine:-6 PARAMS=model/nominal.params
    make model-run INPUT=dc:0.25 PARAMS=build/signoff/meitrak/spec/model/fast/model.params

`make model-sweeps` runs the longer model sweeps (SNDR against input level,
and against tau_d with and without compensation at the three corners) and
records them in doc/model_sweeps.rst. `make blocks` runs the design benches
that no row names (compensation block, delay line, control logic and the
loop pilot) at typ, slow and fast. `make crossings` runs every block bench
at the crossing corners and writes doc/crossings.rst. `make layout` draws
int1 into build/ and extracts it, and is part of `make all`.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`,
Yosys with read_slang, KLayout (which draws int1 and runs the kit's DRC),
Magic and Netgen (extraction and LVS), Icarus Verilog 13 (the logic bench),
Verilator (the loop model), OpenROAD with the OpenROAD flow scripts under
`FLOW_HOME` (the flow of the control logic), Python 3 with NumPy and pytest,
and the sign-off command `signoff`. matplotlib draws the datasheet curves
(`python3 scripts/plots.py` after a sign-off run) and is not needed by CI.
`signoff run signoff/meitrak.toml` judges every row of the specification
over the corners, and `signoff run signoff/int1.toml` judges the drawn int1.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is listed in `signoff/pending`, which `.ci/run` prints.
