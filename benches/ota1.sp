Meitrak ota1 loop gain, first integrator loaded by the second
* ==========================================================================
* ota1.sp  Loop gain and DC gain of the first integrator
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies, references and bias
* --------------------------------------------------------------------------
vsup1   vdd1x  0      dc {vdd} ac 0
rsup1   vdd1x  vdd1   0.5
vsup2   vdd2x  0      {vdd}
rsup2   vdd2x  vdd2   0.5
vsup3   vdd3x  0      {vdd}
rsup3   vdd3x  vdd3   0.5
vvcm    vcmx   0      {vcm}
rvcm    vcmx   vcm    10
vrefp   vrefpx 0      {vrefp}
rrefp   vrefpx vrefp  10
vrefn   vrefnx 0      {vrefn}
rrefn   vrefnx vrefn  10

vsup4   vdd4x  0      {vdd}
rsup4   vdd4x  vdd4   0.5
iref    vdd4   ibias  {ibias}
rref    vdd4   ibias  1meg

* --------------------------------------------------------------------------
* DC servos
* --------------------------------------------------------------------------
* Both integrators lack DC feedback, so slow ideal servos set their
* differential outputs (int1 through its input, int2 through its DAC ends).
* They cross over far below 1 Hz and have no noise.
vtarget target 0 dc 0
gservo1 0 srv1 cur='1e-3*(v(out1p)-v(out1n)-v(target))'
gleak1  srv1 0 srv1 0 1e-6
cservo1 srv1 0 1k
gservo2 0 srv2 cur='1e-3*(v(out2p)-v(out2n))'
gleak2  srv2 0 srv2 0 1e-6
cservo2 srv2 0 1k

* --------------------------------------------------------------------------
* Input and DAC ends
* --------------------------------------------------------------------------
einp    inpx   0 vol='vrefp-0.25*tanh(v(srv1))'
einn    innx   0 vol='vrefn+0.25*tanh(v(srv1))'
rsrcp   inpx in1p 100
rsrcn   innx   in1n  100

* DAC1 switch resistance to the references
rdac1p  vrefp  d1p   50
rdac1n  vrefn  d1n   50

* DAC2 ends around vcm, moved by the servo
ed2p    d2px   0 vol='vcm+0.25*tanh(v(srv2))'
ed2n    d2nx   0 vol='vcm-0.25*tanh(v(srv2))'
rdac2p  d2px   d2p   50
rdac2n  d2nx   d2n   50

* --------------------------------------------------------------------------
* Integrators and loads
* --------------------------------------------------------------------------
xint1   in1p in1n d1p d1n s1p s1n g1p g1n out1p out1n cm1 cm1 ib1 vcm vdd1 vdd1 0 int1
xint2   out1p out1n d2p d2n s2p s2n s2p s2n out2p out2n cm2 cm2 ib2 vcm vdd2 vdd2 0 int2

* In the modulator the loop holds the int2 summing nodes across the band.
* Here int2 has no loop, and below about 10 kHz its summing nodes would
* follow int1's output, so that R2 would hardly load ota1 and the gain
* would read about 2 dB high. A resistor across each C2 holds them.
rhold2p s2p    out2n  100k
rhold2n s2n    out2p  100k

* comparator in its reset phase, clock held low
vclk    clkx   0     0
rclk    clkx   clk   50
xcmp    out2p out2n clk q qb vdd3 0 comparator

* bias distribution and replica, which also bias both integrators
xbias   ibias vrefp vcm ib1 ib2 pb nb vdd4 0 eld_bias

* compensation network on the int2 summing nodes, dumping through Rc with md
* asserted, the sources steered to vcm and RST3 open
vhigh   highx  0     {vdd}
vlow    lowx   0     0
rmd     highx  md    1k
rup     lowx   up    1k
rdn     lowx   dn    1k
rrst3   lowx   rst3  1k
xcomp   up dn md rst3 s2p s2n pb nb vcm vdd4 0 eld_comp

* --------------------------------------------------------------------------
* Loop break at the OTA input
* --------------------------------------------------------------------------
vprbp   g1p  s1p  dc 0 ac 0
vprbn   g1n  s1n  dc 0 ac 0 180
iprbp   0    g1p  dc 0 ac 0
iprbn   0    g1n  dc 0 ac 0 180

.control
set num_threads=1

* operating point, int1 supply power
op
let power_mw = -i(vsup1)*v(vdd1x)*1e3
print power_mw

* voltage injection, OTA gain at 1 kHz
alter vprbp acmag=0.5
alter vprbn acmag=0.5
ac dec 40 1k 10g
let gain_v   = (v(out1p)-v(out1n))/(v(g1p)-v(g1n))
let gain_mag = vdb(gain_v)
meas ac gain_db find gain_mag at=1k
let t_volt   = -(v(s1p)-v(s1n))/(v(g1p)-v(g1n))

* current injection
alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=0.5
alter iprbn acmag=0.5
ac dec 40 1k 10g
let t_curr  = (i(vprbp)-i(vprbn))/(1-i(vprbp)+i(vprbn))
let t_volt2 = ac1.t_volt
let loop    = (t_volt2*t_curr-1)/(t_volt2+t_curr+2)
let loop_db = db(loop)
let loop_ph = cph(loop)*180/pi
meas ac loop_ugf when loop_db=0 fall=last
meas ac loop_phase find loop_ph when loop_db=0 fall=last
let ugf_mhz = loop_ugf/1e6
let pm_deg  = 180+loop_phase
print ugf_mhz
* the integrator loop starts near +90 deg, more means a right-half-plane pole
let phase_max = vecmax(loop_ph)
if phase_max < 135
  print pm_deg
else
  echo loop phase reaches $&phase_max deg, pm_deg withheld
end

alter iprbp acmag=0
alter iprbn acmag=0

* supply rejection of int1 at 100 kHz, loop closed, servos on
* psrr_db is the differential int1 output over the ripple on int1's vdd, in
* dB, so more negative is better.
alter vsup1 acmag=1
ac dec 20 10k 1meg
let psrr_v   = (v(out1p)-v(out1n))/v(vdd1x)
let psrr_mag = vdb(psrr_v)
meas ac psrr_db find psrr_mag at=100k
print psrr_db
alter vsup1 acmag=0

* linear swing, the servo steps the differential output
dc vtarget -1.0 1.0 0.01
* the servo clips at the ends, where both slopes vanish and the ratio goes to zero
let slope_out = abs(deriv(v(out1p)-v(out1n)))
let slope_in  = abs(deriv(v(g1p)-v(g1n)))
let gain_dc   = slope_out/(slope_in+1e-9)
let gain_half = vecmax(gain_dc)/2
meas dc swing_low  when gain_dc=$&gain_half rise=last to=0
meas dc swing_high when gain_dc=$&gain_half fall=1 from=0
let swing_v = (swing_high-swing_low)/2-abs(swing_high+swing_low)/2
print swing_v
.endc

.end
