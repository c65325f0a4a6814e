Meitrak bias and common-mode start-up with both integrators held in reset
* ==========================================================================
* startup.sp  Bias start-up from a supply ramp, reset held
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies, references and bias, ramped together
* --------------------------------------------------------------------------
vsup    vddx   0      pwl(0 0 20n {vdd})
rsup    vddx   vdd    0.5
vvcm    vcmx   0      pwl(0 0 20n {vcm})
rvcm    vcmx   vcm    10
vrefp   vrefpx 0      pwl(0 0 20n {vrefp})
rrefp   vrefpx vrefp  10
vrefn   vrefnx 0      pwl(0 0 20n {vrefn})
rrefn   vrefnx vrefn  10

ibias   vdd    ibias  pwl(0 0 20n {ibias})
rib     vdd    ibias  1meg

* --------------------------------------------------------------------------
* Input at +0.25 of full scale, logic held in its reset state
* --------------------------------------------------------------------------
vinp    inpx   0      pwl(0 0 20n {vcm+0.0625})
rinp    inpx   inp    100
vinn    innx   0      pwl(0 0 20n {vcm-0.0625})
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
save v(ibias) v(ib1) v(ib2) v(pb) v(nb) v(xbias.pbias)
+ v(xint1.nbr) v(cm1) v(o1p) v(o1n)
+ v(xint2.nbr) v(xint2.nbt) v(xint2.ns) v(cm2) v(o2p) v(o2n)
tran 0.1n 1u 0 200p

* ---- settling, last time point outside 5 mV of the final value ------------
* Bias nodes, common-mode outputs and integrator outputs are searched from
* the end of the supply ramp.
let ramp_end = 20n
let band = 5m
let worst = 0
foreach node ibias ib1 ib2 pb nb xbias.pbias xint1.nbr cm1 o1p o1n xint2.nbr xint2.nbt xint2.ns cm2 o2p o2n
  let wave = v($node)
  let final = wave[length(wave)-1]
  let out = (abs(wave-final) gt band)*(time gt ramp_end)*time
  let node_late = vecmax(out)
  if node_late > worst
    let worst = node_late
  end
  echo $node leaves the band last at $&node_late s
end
let settle_ns = 0
if worst > ramp_end
  let settle_ns = (worst-ramp_end)*1e9
end

* ---- integrator outputs at the end of the run ------------------------------
let diff1 = v(o1p)-v(o1n)
let diff2 = v(o2p)-v(o2n)
let hold_mv  = diff1[length(diff1)-1]*1e3
let hold2_mv = diff2[length(diff2)-1]*1e3
print settle_ns
print hold_mv
print hold2_mv
.endc

.end
