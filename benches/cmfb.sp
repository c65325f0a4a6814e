Meitrak common-mode loops of ota1 and ota2
* ==========================================================================
* cmfb.sp  Common-mode loop gain of both integrators
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies, references and bias
* --------------------------------------------------------------------------
vsup1   vdd1x  0      {vdd}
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
xint1   in1p in1n d1p d1n s1p s1n s1p s1n out1p out1n cmo1 cmg1 ib1 vcm vdd1 vdd1 0 int1
xint2   out1p out1n d2p d2n s2p s2n s2p s2n out2p out2n cmo2 cmg2 ib2 vcm vdd2 vdd2 0 int2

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
* Loop breaks at the CMFB outputs
* --------------------------------------------------------------------------
vcmb1   cmg1 cmo1 dc 0 ac 0
icmb1   0    cmg1 dc 0 ac 0
vcmb2   cmg2 cmo2 dc 0 ac 0
icmb2   0    cmg2 dc 0 ac 0

.control
set num_threads=1
op

* ota1, voltage then current injection
alter vcmb1 acmag=1
ac dec 40 1k 10g
let t_volt = -v(cmo1)/v(cmg1)
alter vcmb1 acmag=0
alter icmb1 acmag=1
ac dec 40 1k 10g
let t_curr  = i(vcmb1)/(1-i(vcmb1))
let t_volt1 = ac1.t_volt
let loop1   = (t_volt1*t_curr-1)/(t_volt1+t_curr+2)
let loop1_db = db(loop1)
let loop1_ph = cph(loop1)*180/pi
meas ac cm1_ugf when loop1_db=0 fall=last
meas ac cm1_phase find loop1_ph when loop1_db=0 fall=last
let ugf1_mhz = cm1_ugf/1e6
let pm1_deg  = 180+cm1_phase
print ugf1_mhz
* A phase that climbs well above zero means the loop broken here has a
* right-half-plane pole, where this margin says nothing, so none is printed.
let phase1_max = vecmax(loop1_ph)
if phase1_max < 100
  print pm1_deg
else
  echo ota1 common-mode loop phase reaches $&phase1_max deg, pm1_deg withheld
end

* ota2, voltage then current injection
alter icmb1 acmag=0
alter vcmb2 acmag=1
ac dec 40 1k 10g
let t_volt = -v(cmo2)/v(cmg2)
alter vcmb2 acmag=0
alter icmb2 acmag=1
ac dec 40 1k 10g
let t_curr  = i(vcmb2)/(1-i(vcmb2))
let t_volt2 = ac3.t_volt
let loop2   = (t_volt2*t_curr-1)/(t_volt2+t_curr+2)
let loop2_db = db(loop2)
let loop2_ph = cph(loop2)*180/pi
meas ac cm2_ugf when loop2_db=0 fall=last
meas ac cm2_phase find loop2_ph when loop2_db=0 fall=last
let ugf2_mhz = cm2_ugf/1e6
let pm2_deg  = 180+cm2_phase
print ugf2_mhz
* A phase that climbs well above zero means the loop broken here has a
* right-half-plane pole, where this margin says nothing, so none is printed.
let phase2_max = vecmax(loop2_ph)
if phase2_max < 100
  print pm2_deg
else
  echo ota2 common-mode loop phase reaches $&phase2_max deg, pm2_deg withheld
end
.endc

.end
