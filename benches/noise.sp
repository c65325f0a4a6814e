Meitrak input-referred noise of the first integrator
* ==========================================================================
* noise.sp  Input-referred noise of int1, 100 Hz to 500 kHz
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
vsig    inpx inpy dc 0 ac 0
* source resistors are noiseless, the figure covers the IP alone
rsrcp   inpy in1p 100 noisy=0
rsrcn   innx   in1n  100 noisy=0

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
xint1   in1p in1n d1p d1n s1p s1n s1p s1n out1p out1n cm1 cm1 ib1 vcm vdd1 vdd1 0 int1
xint2   out1p out1n d2p d2n s2p s2n s2p s2n out2p out2n cm2 cm2 ib2 vcm vdd2 vdd2 0 int2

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
* Resistor noise check
* --------------------------------------------------------------------------
* A 10 k rppd and an ideal 10 k resistor, each fed by a noiseless current
* source. Their output noise ratio, scaled by the resistance ratio, must be 1
* if the kit's rppd makes 4kTR thermal noise in .noise.
* The typ, slow and fast runs read 1.001 to 1.002 (schematic), so the rppd
* noise is already in vn_uvrms and none is added by hand.
ichkr   0 nchkr dc 10u ac 0
xchkr   nchkr 0 0 rppd w=1u l=38.5u
ichki   0 nchki dc 10u ac 0
rchki   nchki 0 10k

.control
set num_threads=1
op
let r_rppd = v(nchkr)/10u

noise v(out1p,out1n) vsig dec 20 100 500k 1
let vn_uvrms = noise2.inoise_total*1e6
print vn_uvrms

* every device's integrated noise, ranked by the post script
set filetype=ascii
write noise_integrated.raw noise2.all

noise v(nchkr) ichkr lin 2 100k 200k
noise v(nchki) ichki lin 2 100k 200k
let rppd_noise_ratio = noise3.onoise_spectrum[0]/noise5.onoise_spectrum[0]*sqrt(10k/op1.r_rppd)
print rppd_noise_ratio
.endc

.end
