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

The table below holds the figures of the sign-off run of commit e73995a
(`.ci/run` on a clean clone with an empty HOME, restricted to two cores by
`taskset -c 0,1`). int1 is the drawn layout, extracted (capacitance only) with its
fingers joined, in every bench. The other blocks are schematics with
estimated wire loads, and the control logic is its synthesised netlist.
sndr comes from the real-number loop model with parameters from block runs
at each corner. Rows that are not met, and the parts not built yet, are
listed in `signoff/pending` with their reasons.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| sndr (dB, model, -6 dBFS, 2^16 clocks) | 64 min (68 stretch) | 70.12 | 69.05 | 69.46 |
| model_agreement (FS) | 0.01 max | 0.0001 | 0.0017 | 0.0010 |
| function_typ, SINAD of 128 clocks, -6 dBFS (dB) | 40 min | 55.2 | | |
| power (mW) | 5 max | 1.88 | | |
| dc_tracking (FS) | 0.02 max | 0.0004 | 0.0015 | 0.0012 |
| int1_swing / int2_swing (%) | 80 max | 49.6 / 23.0 | 46.6 / 19.6 | 54.5 / 25.3 |
| loop_delay (Ts) | 0.45 to 0.55 | 0.503 | 0.516 | 0.502 |
| comp_charge (%, worst setting and category) | 10 max | 2.62 | 3.07 | 3.33 |
| comp_charge_mismatch (%, typ samples 1 to 3) | 10 max | 2.44 / 2.58 / 5.51 | | |
| ota1_gain (dB) | 55 min | 59.6 | 58.6 | 59.1 |
| ota1_ugf (MHz) | 150 min | 208 | 212 | 173 |
| ota1_pm (deg) | 60 min | 65.9 | 67.4 | 64.6 |
| ota1 mismatch, ten samples at typ (worst gain, UGF, PM) | as above | 59.50 dB, 194 MHz, 65.2 deg | | |
| ota2_pm (deg) | 60 min | 71.6 | 73.8 | 67.8 |
| cmfb1_pm / cmfb2_pm (deg) | 45 min | 53.6 / 53.8 | 55.8 / 56.4 | 51.8 / 54.1 |
| replica_pm (deg) | 60 min | 65.8 | 65.6 | 69.2 |
| noise (uVrms, 100 Hz to 500 kHz, .noise estimate) | 40 max (25 stretch) | 24.6 | 24.4 | 27.0 |
| logic_bench / logic_reset (count) | 0 max | 0 / 0 | | |
| flow_routing (count) | 0 max | 0 | | |
| flow_setup / flow_hold (ns, worst of slow and fast) | 0 min | 0.038 / 0.147 | | |
| flow_recovery (ns, project row) | 0 min | 0.301 | | |
| flow_window_skew (ps, project row) | 60 max | 14.1 | | |
| startup_settle (ns, project row) | 200 max | 164.3 | 123.7 | 151.7 |
| reset_hold_int1 (mV, project row) | -10 to 10 | 0.46 | 8.95 | -3.11 |
| comparator_resolve (ns, project row) | 0.6 max | 0.294 | 0.502 | 0.188 |
| comparator_memory (count, project row) | 0 max | 0 | 0 | 0 |
| comp_categories (count, project row) | 0 max | 0 | 0 | 2 |
| comp_categories_mismatch (count, typ samples 1 to 3) | 0 max | 1 / 1 / 0 | | |

Every row of the specification is met at every corner and under mismatch,
with int1 drawn and extracted, and the model also meets the SNDR stretch
row. The noise stretch row (25 uVrms) is missed at fast. The comp bench
judges every category of transition at every setting at typ and slow, but
misses two at fast and one in each of two mismatch samples, so the project
rows comp_categories and comp_categories_mismatch are open (failure note on
the comp bench categories). `signoff run signoff/int1.toml` ends in SIGNOFF
PASS: the drawn int1 has no DRC error, matches its schematic, and holds the
noise row alone. The four planted faults are caught: the halved ota1 Miller
capacitor by ota1_pm, Sp and Sn swapped in eld_comp by sndr through the
model, RST2 left out of the window clear by logic_bench, and a crossed
drain of the int1 input pair by LVS.

The shortest delay setting at slow is 0.116 Ts against 0.10 Ts, and three
recorded attempts show that it needs a retiming stage faster than the kit's
flip-flops (failure note on the shortest setting). The block benches at the
crossing corners (doc/crossings.rst) found ota1's loop UGF under 150 MHz at
ss, 1.08 V, 100 C and its phase margin under 60 deg at ff, 1.32 V, 0 C, and
the compensation block bench above 10 % at ff, 1.08 V, 100 C. These are
listed in `signoff/pending`.

Every loop run finished on its first try. `.ci/run` of commit e73995a
passed on two cores (`taskset -c 0,1`) in 150 minutes with 291 CPU
minutes; the loop runs took 266 of them and every bench run 289. That is
over the 100 minutes and 200 CPU minutes budgeted for two cores. The
same run of commit 5f9b1e9, without the copies of repeated decks, took
144 minutes and 280 CPU minutes. The speed of this machine changed by a
factor of 1.9 within the hour of the run, and at its fastest the loop
runs alone would take about 200 CPU minutes; the stability runs that the
specification sets took 161 of them (simulation cost document, Sections 2,
4 and 5). That item is in the pending list.

## Use

The main job runs the whole loop on transistors at the typical corner with a
-6 dBFS sine, and prints its SINAD, power and loop delay. It draws and
extracts int1 and synthesises the control logic first. Its bench took 25
CPU minutes in the two-core sign-off run of commit e73995a, where it
copied the delay probe of the model bench (about a minute more when it
runs alone), and 32 in that of commit 5f9b1e9, at a slower hour of the
machine:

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
