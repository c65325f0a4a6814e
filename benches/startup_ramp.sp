Meitrak reset state after slow supply ramps
* ==========================================================================
* startup_ramp.sp  Integrators in reset after 1 us and 10 us supply ramps
* ==========================================================================

.param ramp=1u

* --------------------------------------------------------------------------
* Supplies, references and bias, ramped together
* --------------------------------------------------------------------------
vsup    vddx   0      pwl(0 0 {ramp} {vdd})
rsup    vddx   vdd    0.5
vvcm    vcmx   0      pwl(0 0 {ramp} {vcm})
rvcm    vcmx   vcm    10
vrefp   vrefpx 0      pwl(0 0 {ramp} {vrefp})
rrefp   vrefpx vrefp  10
vrefn   vrefnx 0      pwl(0 0 {ramp} {vrefn})
rrefn   vrefnx vrefn  10

ibias   vdd    ibias  pwl(0 0 {ramp} {ibias})
rib     vdd    ibias  1meg

* --------------------------------------------------------------------------
* Input at +0.25 of full scale, logic held in its reset state
* --------------------------------------------------------------------------
vinp    inpx   0      pwl(0 0 {ramp} {vcm+0.0625})
rinp    inpx   inp    100
vinn    innx   0      pwl(0 0 {ramp} {vcm-0.0625})
rinn    innx   inn    100

vlow    low    0      0
rrst    low    rst_n  1k
rdout   low    dout   1k
rdoutb  vdd    doutb  1k
rup     low    up     1k
rdn     low    dn     1k
rmd     vdd    md     1k
rrst3   low    rst3   1k

* --------------------------------------------------------------------------
* Blocks as placed in sdm
* --------------------------------------------------------------------------
xbias  ibias vrefp vcm ib1 ib2 pb nb vdd 0 eld_bias
xint1  inp inn d1p d1n s1p s1n s1p s1n o1p o1n cm1 cm1 ib1 vcm rst_n vdd 0 int1
xint2  o1p o1n d2p d2n s2p s2n s2p s2n o2p o2n cm2 cm2 ib2 vcm rst_n vdd 0 int2
xdac   dout doutb d1p d1n d2p d2n stopr stopf vrefp vrefn vdd 0 dac
xcomp  up dn md rst3 s2p s2n pb nb vcm vdd 0 eld_comp

* local decoupling and wire loads of sdm
xdec_vdd   vdd   0 cap_cmim w=40u l=40u
xdec_vdd2  vdd   0 cap_cmim w=40u l=40u
xdec_refp  vrefp 0 cap_cmim w=30u l=30u
xdec_refn  vrefn 0 cap_cmim w=30u l=30u
xw_o1p  o1p  0 cparasitic c=8f
xw_o1n  o1n  0 cparasitic c=8f
xw_o2p  o2p  0 cparasitic c=5f
xw_o2n  o2n  0 cparasitic c=5f
xw_d1p  d1p  0 cparasitic c=6f
xw_d1n  d1n  0 cparasitic c=6f
xw_d2p  d2p  0 cparasitic c=4f
xw_d2n  d2n  0 cparasitic c=4f
xw_dout dout 0 cparasitic c=6f
xw_doutb doutb 0 cparasitic c=4f

.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n) v(vcm) v(xint1.tail) v(xint2.tail)

* ---- 1 us ramp, read 200 ns after its end ---------------------------------
* Nothing switches while the supplies ramp, so a 2 ns step is enough.
tran 1n 1.2u 0 2n
let cm1  = (v(o1p)+v(o1n))/2-v(vcm)
let cm2  = (v(o2p)+v(o2n))/2-v(vcm)
let diff1 = v(o1p)-v(o1n)
let tail1 = v(xint1.tail)
let last = length(cm1)-1
let cm1_1us_mv  = cm1[last]*1e3
let cm2_1us_mv  = cm2[last]*1e3
let hold_1us_mv = diff1[last]*1e3
let tail1_1us_v = tail1[last]
print cm1_1us_mv
print cm2_1us_mv
print hold_1us_mv
print tail1_1us_v

* ---- 10 us ramp ------------------------------------------------------------
alterparam ramp=10u
reset
tran 10n 10.2u 0 10n
let cm1  = (v(o1p)+v(o1n))/2-v(vcm)
let cm2  = (v(o2p)+v(o2n))/2-v(vcm)
let diff1 = v(o1p)-v(o1n)
let tail1 = v(xint1.tail)
let last = length(cm1)-1
let cm1_10us_mv  = cm1[last]*1e3
let cm2_10us_mv  = cm2[last]*1e3
let hold_10us_mv = diff1[last]*1e3
let tail1_10us_v = tail1[last]
print cm1_10us_mv
print cm2_10us_mv
print hold_10us_mv
print tail1_10us_v
.endc

.end
