* ==========================================================================
* comparator.sp  Comparator resolution time and kickback
* ==========================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- supply and clock ----------------------------------------------------
vsup   vsup  0     {vdd}
rsup   vsup  vdd   0.5
vclk   clks  0     pulse(0 {vdd} 2n 50p 50p 7.7625n 15.625n)
rclk   clks  clk   50

* ---- input, 10 mV differential, sign alternating each period -------------
* The source resistance stands for the output of the second integrator.
vinp   inps  0     pulse({vcm-5m} {vcm+5m} 0 100p 100p 15.525n 31.25n)
vinn   inns  0     pulse({vcm+5m} {vcm-5m} 0 100p 100p 15.525n 31.25n)
rinp   inps  inp   1k
rinn   inns  inn   1k

* ---- device and load -----------------------------------------------------
xdut   inp inn clk q qb vdd 0 comparator
xload  lq lqb clk q vdd vdd 0 sg13g2_dfrbp_1
xw_q   q   0 cparasitic c=4f
xw_qb  qb  0 cparasitic c=2f

.control
set num_threads=1
tran 5p 98n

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

print t_resolve_ns t_resolve_rise_ns t_resolve_fall_ns kickback_mv
.endc

.end
