* ==========================================================================
* comparator.sp  Comparator resolution time and kickback
* ==========================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- supply and clock ----------------------------------------------------
vsup   vsup  0     {vdd}
rsup   vsup  vdd   0.5
vclk   clks  0     pulse(0 {vdd} 2n 50p 50p 7.7625n 15.625n)
rclk   clks  clk   50

* ---- input ---------------------------------------------------------------
* Six periods at 10 mV of alternating sign, then 2 mV after 15 mV of either
* sign. The source resistance stands for the output of the second integrator.
vcm    cm    0     {vcm}
vinp   inps  cm    pwl(
+    0.000n  +5.0m    15.625n  +5.0m    15.725n  -5.0m    31.250n  -5.0m
+   31.350n  +5.0m    46.875n  +5.0m    46.975n  -5.0m    62.500n  -5.0m
+   62.600n  +5.0m    78.125n  +5.0m    78.225n  -5.0m    93.750n  -5.0m
+   93.850n  -7.5m   109.375n  -7.5m   109.475n  +1.0m   125.000n  +1.0m
+  125.100n  +7.5m   140.625n  +7.5m   140.725n  +1.0m   156.250n  +1.0m
+  156.350n  +7.5m   171.875n  +7.5m   171.975n  -1.0m   187.500n  -1.0m
+  187.600n  -7.5m   203.125n  -7.5m   203.225n  -1.0m )
vinn   inns  cm    pwl(
+    0.000n  -5.0m    15.625n  -5.0m    15.725n  +5.0m    31.250n  +5.0m
+   31.350n  -5.0m    46.875n  -5.0m    46.975n  +5.0m    62.500n  +5.0m
+   62.600n  -5.0m    78.125n  -5.0m    78.225n  +5.0m    93.750n  +5.0m
+   93.850n  +7.5m   109.375n  +7.5m   109.475n  -1.0m   125.000n  -1.0m
+  125.100n  -7.5m   140.625n  -7.5m   140.725n  -1.0m   156.250n  -1.0m
+  156.350n  -7.5m   171.875n  -7.5m   171.975n  +1.0m   187.500n  +1.0m
+  187.600n  +7.5m   203.125n  +7.5m   203.225n  +1.0m )
rinp   inps  inp   1k
rinn   inns  inn   1k

* ---- device and load -----------------------------------------------------
xdut   inp inn clk q qb vdd 0 comparator
xload  lq lqb clk q vdd vdd 0 sg13g2_dfrbp_1
xw_q   q   0 cparasitic c=4f
xw_qb  qb  0 cparasitic c=2f

.control
set num_threads=1
tran 5p 214n 0 5p

* ---- thresholds ----------------------------------------------------------
meas tran vsupply find v(vdd) at=1n
let half = vsupply/2

* ---- decisions at edges 1 to 4 -------------------------------------------
meas tran t_fall1 trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1 td=17n
meas tran t_rise2 trig v(clk) val=$&half rise=3 targ v(q) val=$&half rise=1 td=33n
meas tran t_fall3 trig v(clk) val=$&half rise=4 targ v(q) val=$&half fall=1 td=48n
meas tran t_rise4 trig v(clk) val=$&half rise=5 targ v(q) val=$&half rise=1 td=64n
let worst = t_fall1
if t_rise2 > worst
  let worst = t_rise2
end
if t_fall3 > worst
  let worst = t_fall3
end
if t_rise4 > worst
  let worst = t_rise4
end
let t_resolve_ns = worst*1e9
let t_resolve_rise_ns = 1e9*(t_rise2 + t_rise4)/2
let t_resolve_fall_ns = 1e9*(t_fall1 + t_fall3)/2

* ---- kickback, peak to peak with a static input ---------------------------
let vin = v(inp) - v(inn)
meas tran kick_max max vin from=17n to=31n
meas tran kick_min min vin from=17n to=31n
let kickback_mv = 1e3*(kick_max - kick_min)

* ---- memory of the last decision, 2 mV after 15 mV -----------------------
* Without memory each pair decides alike, whatever the offset. Decisions are
* read 7 ns after the clock edges 7, 9, 11 and 13.
meas tran q_p2_low  find v(q) at=118.375n
meas tran q_p2_high find v(q) at=149.625n
meas tran q_n2_high find v(q) at=180.875n
meas tran q_n2_low  find v(q) at=212.125n
let p2_after_low  = q_p2_low gt half
let p2_after_high = q_p2_high gt half
let n2_after_high = q_n2_high gt half
let n2_after_low  = q_n2_low gt half
let memory_cases = abs(p2_after_low - p2_after_high) + abs(n2_after_high - n2_after_low)

print t_resolve_ns t_resolve_rise_ns t_resolve_fall_ns kickback_mv
print p2_after_low p2_after_high n2_after_high n2_after_low memory_cases
.endc

.end
