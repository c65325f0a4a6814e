Meitrak input-referred noise of int1 alone, int2 input as its load
* ==========================================================================
* int1_noise.sp  Noise of the first integrator, 100 Hz to 500 kHz
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies, references and bias
* --------------------------------------------------------------------------
vsup1   vdd1x  0      {vdd}
rsup1   vdd1x  vdd1   0.5
vvcm    vcmx   0      {vcm}
rvcm    vcmx   vcm    10
vrefp   vrefpx 0      {vrefp}
rrefp   vrefpx vrefp  10
vrefn   vrefnx 0      {vrefn}
rrefn   vrefnx vrefn  10

ibias1  vdd1   ib1    {ibias}
rib1    vdd1   ib1    1meg

* --------------------------------------------------------------------------
* DC servo
* --------------------------------------------------------------------------
* int1 has no DC feedback, so a slow ideal servo sets its differential
* output through the input. It crosses over far below 1 Hz.
gservo1 0 srv1 cur='1e-3*(v(out1p)-v(out1n))'
gleak1  srv1 0 srv1 0 1e-6
cservo1 srv1 0 1k

einp    inpx   0 vol='vrefp-0.25*tanh(v(srv1))'
einn    innx   0 vol='vrefn+0.25*tanh(v(srv1))'
vsig    inpx inpy dc 0 ac 0
rsrcp   inpy in1p 100 noisy=0
rsrcn   innx   in1n  100 noisy=0

rdac1p  vrefp  d1p   50
rdac1n  vrefn  d1n   50

* --------------------------------------------------------------------------
* Integrator and load
* --------------------------------------------------------------------------
xint1   in1p in1n d1p d1n s1p s1n s1p s1n out1p out1n cm1 cm1 ib1 vcm vdd1 vdd1 0 int1

* int2 input resistors (R2 = 2 x 21 k) to its summing nodes, held at vcm
xr2p1   out1p  r2p  0  rppd  w=1u  l=81u
xr2p2   r2p    s2   0  rppd  w=1u  l=81u
xr2n1   out1n  r2n  0  rppd  w=1u  l=81u
xr2n2   r2n    s2   0  rppd  w=1u  l=81u
vs2     s2     vcm  0

.control
set num_threads=1
op
noise v(out1p,out1n) vsig dec 20 100 500k
let vn_uvrms = noise2.inoise_total*1e6
print vn_uvrms
.endc

.end
