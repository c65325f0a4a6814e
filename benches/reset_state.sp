Meitrak reset state entered with both integrators low
* ==========================================================================
* reset_state.sp  Reset held from a start with the input pairs off
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies, references and bias at their final values
* --------------------------------------------------------------------------
vsup    vddx   0      {vdd}
rsup    vddx   vdd    0.5
vvcm    vcmx   0      {vcm}
rvcm    vcmx   vcm    10
vrefp   vrefpx 0      {vrefp}
rrefp   vrefpx vrefp  10
vrefn   vrefnx 0      {vrefn}
rrefn   vrefnx vrefn  10

ibias   vdd    ibias  {ibias}
rib     vdd    ibias  1meg

* --------------------------------------------------------------------------
* Input at +0.25 of full scale, logic held in its reset state
* --------------------------------------------------------------------------
vinp    inpx   0      {vcm+0.0625}
rinp    inpx   inp    100
vinn    innx   0      {vcm-0.0625}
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

* Both integrator outputs and summing nodes start near ground, where the
* input pairs are off. The operating point is found with them held there.
.ic v(o1p)=0.05 v(o1n)=0.05 v(s1p)=0.05 v(s1n)=0.05
+   v(o2p)=0.05 v(o2n)=0.05 v(s2p)=0.05 v(s2n)=0.05

.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n) v(vcm)
tran 1n 1u 0 2n
let cm1  = (v(o1p)+v(o1n))/2-v(vcm)
let cm2  = (v(o2p)+v(o2n))/2-v(vcm)
let diff1 = v(o1p)-v(o1n)
let last = length(cm1)-1
let cm1_mv  = cm1[last]*1e3
let cm2_mv  = cm2[last]*1e3
let hold_mv = diff1[last]*1e3
print cm1_mv
print cm2_mv
print hold_mv
.endc

.end
