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

The table below holds the figures of the sign-off run of commit cc2aa63
(`.ci/run` on a clean clone with an empty HOME, eight cores). int1 is the
drawn layout, extracted (capacitance only) with its fingers joined, in every
bench. The other blocks are schematics with estimated wire loads, and the
control logic is its synthesised netlist. sndr comes from the real-number
loop model with parameters from block runs at each corner. Rows that are
not met, and the parts not built yet, are listed in `signoff/pending` with
their reasons.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| sndr (dB, model, -6 dBFS, 2^16 clocks) | 64 min (68 stretch) | 69.02 | 69.03 | 68.26 |
| model_agreement (FS) | 0.01 max | 0.0001 | 0.0016 | 0.0008 |
| model minus transistors, int1 / int2 peak (points of swing, printed) | | 0.6 / 1.0 | 2.5 / 1.0 | 9.8 / 0.3 |
| function_typ, SINAD of 128 clocks, -6 dBFS (dB) | 40 min | 47.4 (model 49.6) | | |
| power (mW) | 5 max | 2.22 | | |
| dc_tracking (FS) | 0.02 max | 0.0002 | 0.0015 | 0.0011 |
| int1_swing / int2_swing (%) | 80 max | 44.9 / 23.1 | 39.4 / 19.9 | 56.1 / 28.4 |
| loop_delay (Ts) | 0.45 to 0.55 | 0.504 | 0.516 | 0.502 |
| comp_charge (%, worst setting and category) | 10 max | 2.83 | 3.89 | 4.81 |
| comp_charge_mismatch (%, typ samples 1 to 3) | 10 max | 1.61 / 1.98 / 2.55 | | |
| ota1_gain (dB, int2 summing nodes held) | 55 min | 61.5 | 60.5 | 60.6 |
| ota1_ugf (MHz) | 150 min | 239 | 209 | 240 |
| ota1_pm (deg) | 60 min | 71.9 | 76.4 | 69.6 |
| ota1 mismatch, ten samples at typ (worst gain, UGF, PM) | as above | 61.41 dB, 229 MHz, 70.5 deg | | |
| ota2_pm (deg) | 60 min | 71.9 | 74.0 | 68.1 |
| cmfb1_pm / cmfb2_pm (deg) | 45 min | 58.8 / 53.8 | 62.1 / 56.3 | 54.0 / 54.6 |
| replica_pm (deg) | 60 min | 60.2 | 65.6 | 66.6 |
| noise (uVrms, 100 Hz to 500 kHz, .noise estimate) | 40 max (25 stretch) | 24.8 | 24.6 | 27.0 |
| logic_bench / logic_reset (count) | 0 max | 0 / 0 | | |
| flow_routing (count) | 0 max | 0 | | |
| flow_setup / flow_hold (ns, worst of slow and fast) | 0 min | 0.038 / 0.147 | | |
| flow_recovery (ns, project row) | 0 min | 0.301 | | |
| flow_window_skew (ps, project row) | 60 max | 14.1 | | |
| startup_settle (ns, project row) | 200 max | 163.1 | 197.7 | 180.1 |
| reset_hold_int1 (mV, project row) | -10 to 10 | 1.42 | 8.42 | -0.85 |
| reset common mode less vcm after a 1 us / 10 us ramp, int1 (mV, project rows) | -150 to 150 | -11.4 / -11.4 | -34.8 / -34.8 | 35.8 / 35.8 |
| the same, int2 (mV, project rows) | -150 to 150 | 19.6 / 19.6 | -7.9 / -8.0 | 69.9 / 69.9 |
| reset hold after a 1 us / 10 us ramp (mV, project rows) | -10 to 10 | 1.42 / 1.42 | 8.42 / 8.42 | -0.85 / -0.85 |
| reset common mode less vcm from a start near ground, int1 / int2 (mV, project rows) | -150 to 150 | -11.4 / 19.6 | -34.8 / -8.0 | 35.8 / 69.9 |
| startup_loop_tracking, 32 clocks after a 1 us ramp (FS, project row) | 0.02 max | 0.000 | | |
| comparator_resolve (ns, project row) | 0.6 max | 0.294 | 0.502 | 0.188 |
| comparator_memory (count, project row) | 0 max | 0 | 0 | 0 |
| comp_categories (count, project row) | 0 max | 0 | 0 | 2 |
| comp_categories_mismatch (count, typ samples 1 to 3) | 0 max | 5 / 3 / 1 | | |

Every row of the specification is met at every corner and under mismatch,
with int1 drawn and extracted, and the model also meets the SNDR stretch
row. The noise stretch row (25 uVrms) is missed at fast. The project rows
comp_categories and comp_categories_mismatch are open (failure note on the
comp bench categories). `signoff run signoff/int1.toml` ends in SIGNOFF
PASS: the drawn int1, two mirror-image halves, has no DRC error, matches
its schematic, and holds the noise row alone. The three planted faults of
the models configuration were caught: with the ota1 Miller capacitors
halved ota1_pm read 41.2 to 48.3 deg, with Sp and Sn swapped the model's
sndr read 36.5 to 54.1 dB, and with RST2 left out of the window clear
logic_bench counted 13628 errors. The crossed input pair in the layout was
caught by LVS.

This revision mends two faults of the reset and of ota1. The switches
across C1 and C2 are PMOS alone. A switch with an NMOS half let the summing
nodes follow the outputs down to a second reset state with the input pairs
off, which a supply ramp of 1 us or 10 us reached (failure note on the
int1 reset state). New project rows judge both integrators in reset after
such ramps and from a start near ground, and a whole-loop run after a 1 us
ramp. The ota1 bench now reads the gain with 100 kOhm across each C2,
which holds the int2 summing nodes as the loop does, and a cross-coupled
load on the first stage of ota1 keeps that gain above 56 dB at 1.08 V and
100 C (failure note on the ota1 gain at low supply and high temperature).
The crossing corners now include the slow passives with the slow
transistors and the fast with the fast at 1.08 V and 100 C
(doc/crossings.rst). ota1's rows hold at every crossing over ten samples,
but the worst samples miss the margins of the architecture (153.8 MHz
against 157.5 and 61.2 deg against 62), and the start-up at three
crossings with 1.08 V, the replica loop at ff, 1.32 V, 0 C and the int1
peak at fast with a -0.25 FS input (64.9 % against 60) also stay in the
pending list.

`.ci/run` of commit cc2aa63 took 58 minutes of wall time (58:28) and 263
CPU minutes on eight cores, with the pilot deck cut at four clocks at
98.9 CPU seconds before the sign-off runs (08:49) and 69.1 after them
(09:46) (simulation cost document, Section 6). Two stability runs at fast
outside CI shared the machine at the lowest priority for most of the run.
The two-core budget is still in the pending list.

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
