* ==========================================================================
* ctrl.sp  Control logic as transistors, window timing and resets
* ==========================================================================

.param tdelay=1.5625n

* ---- supplies and references ---------------------------------------------
vsup   vsup  0     {vdd}
rsup   vsup  vdd   0.5
vrp    vrps  0     {vrefp}
rrp    vrps  vrefp 10
vrn    vrns  0     {vrefn}
rrn    vrns  vrefn 10
vcms   vcms  0     {vcm}
rcm    vcms  vcmb  10

* ---- clock and reset -----------------------------------------------------
* clk rises at 1 ns + m*7.8125 ns. rst_n is released in the low phase after
* three periods, the synchroniser takes it at 24.44 ns, and clk0 rises with
* the clk edge at 32.25 ns.
vclk   clks  0     pulse(0 {vdd} 1n 50p 50p 3.85625n 7.8125n)
rclk   clks  clk   50
vrst   rsts  0     pwl(0 0 22.4375n 0 22.5375n {vdd})
rrst   rsts  rst_n 1k

* ---- comparator input, bits 0000 1100 1101 0101 1100 ----------------------
* Each bit is set 4 ns before the clk0 edge that decides it.
vinp   inps  0     pwl(0 {vcm-10m}
+ 90.750n {vcm-10m} 90.850n {vcm+10m}
+ 122.000n {vcm+10m} 122.100n {vcm-10m}
+ 153.250n {vcm-10m} 153.350n {vcm+10m}
+ 184.500n {vcm+10m} 184.600n {vcm-10m}
+ 200.125n {vcm-10m} 200.225n {vcm+10m}
+ 215.750n {vcm+10m} 215.850n {vcm-10m}
+ 231.375n {vcm-10m} 231.475n {vcm+10m}
+ 247.000n {vcm+10m} 247.100n {vcm-10m}
+ 262.625n {vcm-10m} 262.725n {vcm+10m}
+ 309.500n {vcm+10m} 309.600n {vcm-10m})
vinn   inns  0     pwl(0 {vcm+10m}
+ 90.750n {vcm+10m} 90.850n {vcm-10m}
+ 122.000n {vcm-10m} 122.100n {vcm+10m}
+ 153.250n {vcm+10m} 153.350n {vcm-10m}
+ 184.500n {vcm-10m} 184.600n {vcm+10m}
+ 200.125n {vcm+10m} 200.225n {vcm-10m}
+ 215.750n {vcm-10m} 215.850n {vcm+10m}
+ 231.375n {vcm+10m} 231.475n {vcm-10m}
+ 247.000n {vcm-10m} 247.100n {vcm+10m}
+ 262.625n {vcm+10m} 262.725n {vcm-10m}
+ 309.500n {vcm-10m} 309.600n {vcm+10m})
rinp   inps  inp   1k
rinn   inns  inn   1k

* ---- bench delay from clk0 to clkd ---------------------------------------
* An ideal line stands for the delay line, so that the delay is the same at
* every corner. It is driven through its own impedance and left open at
* the far end, where the step arrives at full height after tdelay.
edrv   drv   0     clk0  0  1
rdrv   drv   line  50
tline  line  0     clkd  0  z0=50 td={tdelay}

* ---- device and its neighbours -------------------------------------------
xcmp   inp inn clk0 q qb vdd 0 comparator
xdut   clk rst_n q clkd stopr stopf clk0 dout doutb up dn md rst3 rst_sync_n vdd 0 eld_ctrl
xdac   dout doutb d1p d1n d2p d2n stopr stopf vrefp vrefn vdd 0 dac

* ---- loads ---------------------------------------------------------------
rd1p   d1p   vcmb  10k
rd1n   d1n   vcmb  10k
rd2p   d2p   vcmb  80k
rd2n   d2n   vcmb  80k
* clk0 carries its wire and the delay line input, about 10 fF each.
xw_clk0  clk0    0 cparasitic c=20f
xw_dout  dout    0 cparasitic c=6f
xw_doutb doutb   0 cparasitic c=4f
xw_stopr stopr   0 cparasitic c=3f
xw_stopf stopf   0 cparasitic c=3f
xw_q     q       0 cparasitic c=3f
* The compensation switches are gate loads, estimated from their widths.
xw_up    up      0 cparasitic c=12f
xw_dn    dn      0 cparasitic c=12f
xw_md    md      0 cparasitic c=14f
xw_rst3  rst3    0 cparasitic c=18f

* The trapezoidal run stopped at 289 ns at typ with the step collapsed at
* vdd, so Gear is used as in the loop benches.
.options method=gear

.control
set num_threads=1
setplot const
compose bits values 0 0 0 0 1 1 0 0 1 1 0 1 0 1 0 1 1 1 0 0
let period = 15.625n
let first_edge = 32.25n
let worst = 0
let sequence_errors = 0
let bit_errors = 0
let md_pulses = 0
let rst3_pulses = 0
let md_expected = 0
let rst3_expected = 0
let recovery_min = 1
let switch_max = 0
let t2_minus_t1_short_ps = 0
let t2_minus_t1_long_ps = 0
let run = 0

* ---- two runs, clkd at 0.1 Ts and 0.5 Ts ---------------------------------
foreach delay 1.5625n 7.8125n
  alterparam tdelay = $delay
  reset
  tran 50p 345n 0 50p
  meas tran vsupply find v(vdd) at=20n
  let half = vsupply/2
  let worst_run = 0

* ---- per period: bit, md, rst3 and window ---------------------------------
  let n = 0
  while n < 20
    let start = first_edge + n*period - 1n
    let late = first_edge + n*period + 0.87*period
    let settled = first_edge + n*period + 0.7*period
    meas tran level_dout find v(dout) at=$&settled
    meas tran level_md find v(md) at=$&late
    meas tran level_rst3 find v(rst3) at=$&late
    let bit = const.bits[n]
    let before = 0
    if n > 0
      let before = const.bits[n-1]
    end
    let change = abs(bit - before)
    let const.md_expected = const.md_expected + change
    let const.rst3_expected = const.rst3_expected + 1 - change
    if abs((level_dout gt half) - bit) > 0.5
      let const.bit_errors = const.bit_errors + 1
    end
    if abs((level_md gt half) - change) > 0.5
      let const.sequence_errors = const.sequence_errors + 1
    end
    if abs((level_rst3 gt half) - (1 - change)) > 0.5
      let const.sequence_errors = const.sequence_errors + 1
    end
    if n > 0
      meas tran edge_clk0 when v(clk0)=$&half rise=1 td=$&start
      meas tran edge_clear when v(xdut.clear_n)=$&half rise=1 td=$&start
      let margin = edge_clk0 - edge_clear
      if margin < const.recovery_min
        let const.recovery_min = margin
      end
    end
    if change > 0.5
      if bit > 0.5
        meas tran open when v(up)=$&half rise=1 td=$&start
        meas tran close when v(up)=$&half fall=1 td=$&start
        meas tran edge_bit when v(d2p)=v(d2n) cross=1 td=$&start
      else
        meas tran open when v(dn)=$&half rise=1 td=$&start
        meas tran close when v(dn)=$&half fall=1 td=$&start
        meas tran edge_bit when v(d2p)=v(d2n) cross=1 td=$&start
      end
      meas tran edge_dout when v(dout)=$&half cross=1 td=$&start
      let switch = edge_bit - edge_dout
      if switch > const.switch_max
        let const.switch_max = switch
      end
      let error = (close - open) - (edge_bit - edge_clk0)
      if abs(error) > abs(worst_run)
        let worst_run = error
      end
    end
    let n = n + 1
  end

* ---- pulse counts after the first clk0 edge ------------------------------
  let after = time gt (first_edge + 2n)
  let md_high = (v(md) gt half) * after
  let rst3_high = (v(rst3) gt half) * after
  let points = length(time)
  let md_steps = md_high[1,points-1] - md_high[0,points-2]
  let rst3_steps = rst3_high[1,points-1] - rst3_high[0,points-2]
  let const.md_pulses = const.md_pulses + floor(mean(md_steps gt 0.5)*(points-1) + 0.5)
  let const.rst3_pulses = const.rst3_pulses + floor(mean(rst3_steps gt 0.5)*(points-1) + 0.5)

  if const.run < 0.5
    let const.t2_minus_t1_short_ps = 1e12*worst_run
  else
    let const.t2_minus_t1_long_ps = 1e12*worst_run
  end
  if abs(worst_run) > abs(const.worst)
    let const.worst = worst_run
  end
  let const.run = const.run + 1
  destroy all
end

* ---- figures -------------------------------------------------------------
setplot const
let t2_minus_t1_ps = 1e12*worst
let recovery_margin_ns = 1e9*recovery_min
let dac2_switch_ps = 1e12*switch_max
print t2_minus_t1_ps t2_minus_t1_short_ps t2_minus_t1_long_ps
print md_pulses md_expected rst3_pulses rst3_expected sequence_errors bit_errors
print recovery_margin_ns dac2_switch_ps
.endc

.end
