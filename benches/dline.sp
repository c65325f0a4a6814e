* ==========================================================================
* dline.sp  Delay line over all 32 settings
* ==========================================================================

.param b0=0 b1=0 b2=0 b3=0 b4=0

* ---- supply and clock ----------------------------------------------------
vsup   vsup  0     {vdd}
rsup   vsup  vdd   0.5
* One and a half periods of clk0, then high. A lost pulse leaves out with
* one rising edge, so it cannot pass as a delay one period longer.
vclk   clks  0     pwl(0 0 0.5n 0 0.55n {vdd} 8.3125n {vdd} 8.3625n 0 16.125n 0 16.175n {vdd})
rclk   clks  in    50

* ---- static settings -----------------------------------------------------
vs0    t0    0     {b0*vdd}
vs1    t1    0     {b1*vdd}
vs2    t2    0     {b2*vdd}
vs3    t3    0     {b3*vdd}
vs4    t4    0     {b4*vdd}
rs0    t0    s0    1k
rs1    t1    s1    1k
rs2    t2    s2    1k
rs3    t3    s3    1k
rs4    t4    s4    1k

* ---- device and load -----------------------------------------------------
xdut   in out s0 s1 s2 s3 s4 vdd 0 delay_line
xload  lq lqb out 0 vdd vdd 0 sg13g2_dfrbp_1
xw_out out 0 cparasitic c=4f

.control
set num_threads=1
setplot const
let delays = vector(32)*0 - 1
let failed = 0

* ---- one run per setting -------------------------------------------------
* The second clock edge is timed, so that the line starts from the state
* that the previous falling edge left. The run ends 3.85 ns plus 1 ns per
* code after that edge, about twice the unit at ss, 1.08 V, 100 C.
let k = 0
while k < 32
  let rest = k
  let bit4 = floor(rest/16)
  let rest = rest - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  let tstop = 20n + 1n*k
  tran 10p $&tstop 0 20p
  meas tran vsupply find v(vdd) at=0.4n
  let half = vsupply/2

  * A failed meas keeps the value set here, and the code is counted.
  let delay = -1
  meas tran delay trig v(in) val=$&half rise=2 targ v(out) val=$&half rise=2
  if delay gt 0
    let const.delays[k] = delay
  else
    echo delay of code $&k not found
    let const.failed = const.failed + 1
  end
  destroy all
  let k = k + 1
end

* ---- figures -------------------------------------------------------------
* The figures are printed only when every code was measured, and the run
* exits with an error otherwise.
setplot const
print failed
if failed gt 0
  quit 1
end
let steps = delays[1,31] - delays[0,30]
let delay_min_ns = 1e9*vecmin(delays)
let delay_max_ns = 1e9*vecmax(delays)
let unit_ns = 1e9*(delays[31] - delays[0])/31
let step_max_ns = 1e9*vecmax(abs(steps))
let step_min_ns = 1e9*vecmin(steps)
print delays
print unit_ns step_max_ns step_min_ns delay_min_ns delay_max_ns
.endc

.end
