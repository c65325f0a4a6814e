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

The table below holds the figures of the sign-off run of commit 8dc49ca
(`.ci/run` on a clean clone with an empty HOME, eight cores). int1 is the
drawn layout, extracted (capacitance only) with its fingers joined, in every
bench. The other blocks are schematics with estimated wire loads, and the
control logic is its synthesised netlist. sndr comes from the real-number
loop model with parameters from block runs at each corner. Rows that are
not met, and the parts not built yet, are listed in `signoff/pending` with
their reasons.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| sndr (dB, model, -6 dBFS, 2^16 clocks) | 64 min (68 stretch) | 69.55 | 69.48 | 68.35 |
| model_agreement (FS) | 0.01 max | 0.0001 | 0.0015 | 0.0011 |
| model minus transistors, int1 / int2 peak (points of swing, printed) | | 0.4 / 0.9 | 3.5 / 1.4 | 1.0 / 2.0 |
| function_typ, SINAD of 128 clocks, -6 dBFS (dB) | 40 min | 48.6 (model 47.4) | | |
| power (mW) | 5 max | 2.23 | | |
| dc_tracking (FS) | 0.02 max | 0.0004 | 0.0012 | 0.0012 |
| int1_swing / int2_swing (%) | 80 max | 48.1 / 22.8 | 41.4 / 20.6 | 69.3 / 30.5 |
| loop_delay (Ts) | 0.45 to 0.55 | 0.504 | 0.516 | 0.502 |
| comp_charge (%, worst setting and category) | 10 max | 2.42 | 4.00 | 3.80 |
| comp_charge_mismatch (%, typ samples 1 to 3) | 10 max | 1.94 / 2.69 / 2.96 | | |
| ota1_gain (dB) | 55 min | 59.6 | 58.5 | 58.9 |
| ota1_ugf (MHz) | 150 min | 230 | 201 | 230 |
| ota1_pm (deg) | 60 min | 70.4 | 75.2 | 67.9 |
| ota1 mismatch, ten samples at typ (worst gain, UGF, PM) | as above | 59.54 dB, 219 MHz, 69.2 deg | | |
| ota2_pm (deg) | 60 min | 72.0 | 73.8 | 68.2 |
| cmfb1_pm / cmfb2_pm (deg) | 45 min | 53.5 / 53.5 | 56.7 / 56.1 | 46.8 / 53.8 |
| replica_pm (deg) | 60 min | 60.2 | 65.6 | 66.6 |
| noise (uVrms, 100 Hz to 500 kHz, .noise estimate) | 40 max (25 stretch) | 24.5 | 24.4 | 26.8 |
| logic_bench / logic_reset (count) | 0 max | 0 / 0 | | |
| flow_routing (count) | 0 max | 0 | | |
| flow_setup / flow_hold (ns, worst of slow and fast) | 0 min | 0.038 / 0.147 | | |
| flow_recovery (ns, project row) | 0 min | 0.301 | | |
| flow_window_skew (ps, project row) | 60 max | 14.1 | | |
| startup_settle (ns, project row) | 200 max | 163.3 | 197.7 | 180.1 |
| reset_hold_int1 (mV, project row) | -10 to 10 | 1.11 | 8.84 | -1.24 |
| comparator_resolve (ns, project row) | 0.6 max | 0.294 | 0.502 | 0.188 |
| comparator_memory (count, project row) | 0 max | 0 | 0 | 0 |
| comp_categories (count, project row) | 0 max | 0 | 0 | 7 |
| comp_categories_mismatch (count, typ samples 1 to 3) | 0 max | 4 / 0 / 2 | | |

Every row of the specification is met at every corner and under mismatch,
with int1 drawn and extracted, and the model also meets the SNDR stretch
row. The noise stretch row (25 uVrms) is missed at fast. The project rows
comp_categories and comp_categories_mismatch are open (failure note on the
comp bench categories). `signoff run signoff/int1.toml` ends in SIGNOFF
PASS: the drawn int1, now two mirror-image halves whose paired nets agree
within 0.04 % in extracted wiring capacitance, has no DRC error, matches
its schematic, and holds the noise row alone.

In that run the planted faults of the models configuration did not apply:
their patches still named the circuits before this revision's changes of
int1 and eld_comp, so signoff/meitrak.toml ended in SIGNOFF FAIL and
`.ci/run` exited 1. The patches were rebuilt against the new circuits
(commit 55635ea). `signoff run signoff/meitrak.toml --only faults` on
that commit showed both caught: with Sp and Sn swapped the model's sndr
read 34.5 to 54.6 dB over the corners, and with the ota1 Miller capacitors
halved ota1_pm read 39.9 to 47.2 deg. The RST2 fault was caught in both
runs. The whole `.ci/run` was started again on a clean clone of commit
c64a6cc, and its result is not recorded here.

This revision biases ota1 partly from a constant-gm cell, scales C1 up and
R2 down by 1.4, redraws the int1 layout as mirror-image halves, closes the
replica loop of the compensation current through a PMOS copy with mirrors
sized for 1 % a current, gives the loop model the output bump of each
integrator after a current step, and lets every bench run every deck that
it reads. The compensation block bench over 30 mismatch samples at typ
reads a mean of 1.94 % and a sigma of 0.51 % (doc/comp_mismatch.rst). At
the crossing corners (doc/crossings.rst) one ota1 sample, the replica loop
and the start-up miss their limits, and the int1 peak at fast misses the
60 % of the architecture; these are in the pending list.

`.ci/run` of commit 8dc49ca took 58 minutes on eight cores and 285 CPU
minutes, with the pilot deck cut at four clocks at 87.8 CPU seconds before
the sign-off runs and 101.7 after them (simulation cost document,
Section 5). The crossing corners ran beside it at the lowest priority for
most of the run. The two-core budget is still in the pending list.

## Use

The main job runs the whole loop on transistors at the typical corner with a
-6 dBFS sine, and prints its SINAD, power and loop delay, with the loop
model's SINAD of the same record beside them. It draws and extracts int1
and synthesises the control logic first:

    make loop

The unit tests of the measurement code run with:

    make test

The loop model runs any DC or sine input with a parameter file, either the
nominal one or one that the model bench wrote at a corner, and prints the
weighted mean, both integrator peaks and the SNDR:

    make model-run INPUT=sine:-6 PARAMS=model/nominal.params
    make model-run INPUT=dc:0.25 PARAMS=build/signoff/meitrak/spec/model/fast/model.params

`make comp-mismatch` runs the compensation block bench with 30 mismatch
samples at typ and once at every crossing corner, and writes
doc/comp_mismatch.rst. `make dc-runs` runs the stability bench at fast with
the DC input at -0.25 and +0.3 FS. `make speed-sample` times the pilot deck
cut at four clocks, a sample of the machine's speed that `.ci/run` takes
before and after the sign-off runs.

`make model-sweeps` runs the longer model sweeps (SNDR against input level,
and against tau_d with and without compensation at the three corners) and
records them in doc/model_sweeps.rst. `make blocks` runs the design benches
that no row names (compensation block, delay line, control logic and the
loop pilot) at typ, slow and fast. `make crossings` runs every block bench
at the crossing corners, and the ota1 bench again with ten mismatch samples
at each, and writes doc/crossings.rst. `make layout` draws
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
