* comp_block: eld_bias and eld_comp, compensation charge per transition
* ==========================================================================
* comp_block.sp  Compensation charge, dump residue and tau
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------
vsup   vsup   0      pwl(0 0 20n {vdd})
rsup   vsup   vddb   0.5
vidd   vddb   vdd    0
vref   vrefs  0      {vrefp}
rref   vrefs  vrefp  10
vcms   vcms   0      {vcm}
rcm    vcms   vcm    10
iib    vsup   ibias  {ibias}
rib    vsup   ibias  1meg

* --------------------------------------------------------------------------
* Devices under test
* --------------------------------------------------------------------------
xbias  ibias vrefp vcm ib1 ib2 pb nb vdd 0 eld_bias
xcomp  up dn md rst3 outp outn pb nb vcm vdd 0 eld_comp

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------
* Integrator bias diodes
xl1    ib1    ib1    0 0 sg13_lv_nmos w=2u l=1u
xl2    ib2    ib2    0 0 sg13_lv_nmos w=2u l=1u

* int2 virtual grounds
vgnd   vgnd   0      {vcm}
vlp    vgnd   lp     0
rlp    lp     outp   300
vln    vgnd   ln     0
rln    ln     outn   300

* R_dac2 as int2 draws it, two 40 kohm units. The charge is judged against
* the I_DAC2 of the corner, which the replica must track. The nominal
* 3.125 uA is printed too.
vd2    vrefp  d2a    0
xd2a   d2a    d2b    0 rppd w=1u l=154.5u
xd2b   d2b    vcm    0 rppd w=1u l=154.5u

* --------------------------------------------------------------------------
* Control pulses, 100 ps edges through 1 kohm
* --------------------------------------------------------------------------
* The first period starts at 600 ns because the replica loop slews its 1.5 pF
* for about 150 ns after the supply ramp and then settles at about 2 MHz.
* Each tau_d (0.1, 0.3, 0.5 Ts) gets four periods: an up transition, a repeat
* with dn for 0.75 Ts and RST3, a dn transition and a repeat with up and RST3.
vup    up_drv 0 pwl(0 0 599.95n 0 600.05n {vdd} 601.5125n {vdd}
+ 601.6125n 0 646.825n 0 646.925n {vdd} 658.5437n {vdd}
+ 658.6438n 0 662.45n 0 662.55n {vdd} 667.1375n {vdd}
+ 667.2375n 0 709.325n 0 709.425n {vdd} 721.0437n {vdd}
+ 721.1438n 0 724.95n 0 725.05n {vdd} 732.7625n {vdd}
+ 732.8625n 0 771.825n 0 771.925n {vdd} 783.5437n {vdd}
+ 783.6438n 0)
vdn    dn_drv 0 pwl(0 0 615.575n 0 615.675n {vdd} 627.2937n {vdd}
+ 627.3938n 0 631.2n 0 631.3n {vdd} 632.7625n {vdd}
+ 632.8625n 0 678.075n 0 678.175n {vdd} 689.7937n {vdd}
+ 689.8938n 0 693.7n 0 693.8n {vdd} 698.3875n {vdd}
+ 698.4875n 0 740.575n 0 740.675n {vdd} 752.2937n {vdd}
+ 752.3938n 0 756.2n 0 756.3n {vdd} 764.0125n {vdd}
+ 764.1125n 0)
vmd    md_drv 0 pwl(0 0 601.5125n 0 601.6125n {vdd} 615.575n {vdd}
+ 615.675n 0 632.7625n 0 632.8625n {vdd} 646.825n {vdd}
+ 646.925n 0 667.1375n 0 667.2375n {vdd} 678.075n {vdd}
+ 678.175n 0 698.3875n 0 698.4875n {vdd} 709.325n {vdd}
+ 709.425n 0 732.7625n 0 732.8625n {vdd} 740.575n {vdd}
+ 740.675n 0 764.0125n 0 764.1125n {vdd} 771.825n {vdd}
+ 771.925n 0)
vrst3  rst3_drv 0 pwl(0 0 579.95n 0 580.05n {vdd} 599.95n {vdd} 600.05n 0
+ 627.2937n 0 627.3938n {vdd} 631.2n {vdd}
+ 631.3n 0 658.5437n 0 658.6438n {vdd} 662.45n {vdd}
+ 662.55n 0 689.7937n 0 689.8938n {vdd} 693.7n {vdd}
+ 693.8n 0 721.0437n 0 721.1438n {vdd} 724.95n {vdd}
+ 725.05n 0 752.2937n 0 752.3938n {vdd} 756.2n {vdd}
+ 756.3n 0 783.5437n 0 783.6438n {vdd} 787.45n {vdd}
+ 787.55n 0)
rup    up_drv   up    1k
rdn    dn_drv   dn    1k
rmd    md_drv   md    1k
rrst   rst3_drv rst3  1k

.options method=gear trtol=30

.control
set num_threads=1
save i(vlp) i(vln) i(vd2) i(vidd) v(xcomp.ccp) v(xcomp.ccn) v(vgnd)
tran 50p 790n 0 50p

* --------------------------------------------------------------------------
* Measurements
* --------------------------------------------------------------------------
meas tran idac2 avg i(vd2) from=580n to=600n
meas tran vcmv avg v(vgnd) from=580n to=600n
meas tran iddavg avg i(vidd) from=600n to=787.5n
meas tran qp0 integ i(vlp) from=601.5625n to=616.625n
meas tran qn0 integ i(vln) from=601.5625n to=616.625n
meas tran vp0a find v(xcomp.ccp) at=601.5625n
meas tran vn0a find v(xcomp.ccn) at=601.5625n
meas tran vp0b find v(xcomp.ccp) at=615.5650n
meas tran vn0b find v(xcomp.ccn) at=615.5650n
meas tran qp1 integ i(vlp) from=632.8125n to=647.875n
meas tran qn1 integ i(vln) from=632.8125n to=647.875n
meas tran vp1a find v(xcomp.ccp) at=632.8125n
meas tran vn1a find v(xcomp.ccn) at=632.8125n
meas tran vp1b find v(xcomp.ccp) at=646.8150n
meas tran vn1b find v(xcomp.ccn) at=646.8150n
meas tran qp2 integ i(vlp) from=667.1875n to=679.125n
meas tran qn2 integ i(vln) from=667.1875n to=679.125n
meas tran vp2a find v(xcomp.ccp) at=667.1875n
meas tran vn2a find v(xcomp.ccn) at=667.1875n
meas tran vp2b find v(xcomp.ccp) at=678.0650n
meas tran vn2b find v(xcomp.ccn) at=678.0650n
meas tran qp3 integ i(vlp) from=698.4375n to=710.375n
meas tran qn3 integ i(vln) from=698.4375n to=710.375n
meas tran vp3a find v(xcomp.ccp) at=698.4375n
meas tran vn3a find v(xcomp.ccn) at=698.4375n
meas tran vp3b find v(xcomp.ccp) at=709.3150n
meas tran vn3b find v(xcomp.ccn) at=709.3150n
meas tran qp4 integ i(vlp) from=732.8125n to=741.625n
meas tran qn4 integ i(vln) from=732.8125n to=741.625n
meas tran vp4a find v(xcomp.ccp) at=732.8125n
meas tran vn4a find v(xcomp.ccn) at=732.8125n
meas tran vp4b find v(xcomp.ccp) at=740.5650n
meas tran vn4b find v(xcomp.ccn) at=740.5650n
meas tran qp5 integ i(vlp) from=764.0625n to=772.875n
meas tran qn5 integ i(vln) from=764.0625n to=772.875n
meas tran vp5a find v(xcomp.ccp) at=764.0625n
meas tran vn5a find v(xcomp.ccn) at=764.0625n
meas tran vp5b find v(xcomp.ccp) at=771.8150n
meas tran vn5b find v(xcomp.ccn) at=771.8150n
meas tran vp0c find v(xcomp.ccp) at=627.3438n
meas tran vn0c find v(xcomp.ccn) at=627.3438n
meas tran vp0d find v(xcomp.ccp) at=631.1900n
meas tran vn0d find v(xcomp.ccn) at=631.1900n
meas tran vp1c find v(xcomp.ccp) at=658.5938n
meas tran vn1c find v(xcomp.ccn) at=658.5938n
meas tran vp1d find v(xcomp.ccp) at=662.4400n
meas tran vn1d find v(xcomp.ccn) at=662.4400n
meas tran vp2c find v(xcomp.ccp) at=689.8438n
meas tran vn2c find v(xcomp.ccn) at=689.8438n
meas tran vp2d find v(xcomp.ccp) at=693.6900n
meas tran vn2d find v(xcomp.ccn) at=693.6900n
meas tran vp3c find v(xcomp.ccp) at=721.0938n
meas tran vn3c find v(xcomp.ccn) at=721.0938n
meas tran vp3d find v(xcomp.ccp) at=724.9400n
meas tran vn3d find v(xcomp.ccn) at=724.9400n
meas tran vp4c find v(xcomp.ccp) at=752.3438n
meas tran vn4c find v(xcomp.ccn) at=752.3438n
meas tran vp4d find v(xcomp.ccp) at=756.1900n
meas tran vn4d find v(xcomp.ccn) at=756.1900n
meas tran vp5c find v(xcomp.ccp) at=783.5938n
meas tran vn5c find v(xcomp.ccn) at=783.5938n
meas tran vp5d find v(xcomp.ccp) at=787.4400n
meas tran vn5d find v(xcomp.ccn) at=787.4400n
meas tran ia find i(vlp) at=733.8125n
meas tran ib find i(vlp) at=735.8125n
meas tran ic find i(vln) at=733.8125n
meas tran id find i(vln) at=735.8125n

* charge error per case and side
let qref = 2*idac2*1.5625e-09
let qnom = 2*3.125e-6*1.5625e-09
let ep0 = (1*qp0 - qref)/qref
let en0 = (-1*qn0 - qref)/qref
let fp0 = (1*qp0 - qnom)/qnom
let fn0 = (-1*qn0 - qnom)/qnom
let qref = 2*idac2*1.5625e-09
let qnom = 2*3.125e-6*1.5625e-09
let ep1 = (-1*qp1 - qref)/qref
let en1 = (1*qn1 - qref)/qref
let fp1 = (-1*qp1 - qnom)/qnom
let fn1 = (1*qn1 - qnom)/qnom
let qref = 2*idac2*4.6875e-09
let qnom = 2*3.125e-6*4.6875e-09
let ep2 = (1*qp2 - qref)/qref
let en2 = (-1*qn2 - qref)/qref
let fp2 = (1*qp2 - qnom)/qnom
let fn2 = (-1*qn2 - qnom)/qnom
let qref = 2*idac2*4.6875e-09
let qnom = 2*3.125e-6*4.6875e-09
let ep3 = (-1*qp3 - qref)/qref
let en3 = (1*qn3 - qref)/qref
let fp3 = (-1*qp3 - qnom)/qnom
let fn3 = (1*qn3 - qnom)/qnom
let qref = 2*idac2*7.8125e-09
let qnom = 2*3.125e-6*7.8125e-09
let ep4 = (1*qp4 - qref)/qref
let en4 = (-1*qn4 - qref)/qref
let fp4 = (1*qp4 - qnom)/qnom
let fn4 = (-1*qn4 - qnom)/qnom
let qref = 2*idac2*7.8125e-09
let qnom = 2*3.125e-6*7.8125e-09
let ep5 = (-1*qp5 - qref)/qref
let en5 = (1*qn5 - qref)/qref
let fp5 = (-1*qp5 - qnom)/qnom
let fn5 = (1*qn5 - qnom)/qnom

* Both summing nodes of int2 take the same charge at the RST3 release and
* at the MD edges, and the CMFB of int2 removes it. Each case is therefore
* judged on half the difference of the two sides, as the loop sees it.
let ed0 = (ep0 + en0)/2
let fd0 = (fp0 + fn0)/2
let ed1 = (ep1 + en1)/2
let fd1 = (fp1 + fn1)/2
let ed2 = (ep2 + en2)/2
let fd2 = (fp2 + fn2)/2
let ed3 = (ep3 + en3)/2
let fd3 = (fp3 + fn3)/2
let ed4 = (ep4 + en4)/2
let fd4 = (fp4 + fn4)/2
let ed5 = (ep5 + en5)/2
let fd5 = (fp5 + fn5)/2

* --------------------------------------------------------------------------
* Worst case over directions and tau_d
* --------------------------------------------------------------------------
let worst = 0
if abs(ed0) > worst
  let worst = abs(ed0)
end
if abs(ed1) > worst
  let worst = abs(ed1)
end
if abs(ed2) > worst
  let worst = abs(ed2)
end
if abs(ed3) > worst
  let worst = abs(ed3)
end
if abs(ed4) > worst
  let worst = abs(ed4)
end
if abs(ed5) > worst
  let worst = abs(ed5)
end
let worstnom = 0
if abs(fd0) > worstnom
  let worstnom = abs(fd0)
end
if abs(fd1) > worstnom
  let worstnom = abs(fd1)
end
if abs(fd2) > worstnom
  let worstnom = abs(fd2)
end
if abs(fd3) > worstnom
  let worstnom = abs(fd3)
end
if abs(fd4) > worstnom
  let worstnom = abs(fd4)
end
if abs(fd5) > worstnom
  let worstnom = abs(fd5)
end

* --------------------------------------------------------------------------
* Residue at the next period edge
* --------------------------------------------------------------------------
let rp0 = (vp0b - vcmv)/(vp0a - vcmv)
let rn0 = (vn0b - vcmv)/(vn0a - vcmv)
let sp0 = (vp0d - vcmv)/(vp0c - vcmv)
let sn0 = (vn0d - vcmv)/(vn0c - vcmv)
let rp1 = (vp1b - vcmv)/(vp1a - vcmv)
let rn1 = (vn1b - vcmv)/(vn1a - vcmv)
let sp1 = (vp1d - vcmv)/(vp1c - vcmv)
let sn1 = (vn1d - vcmv)/(vn1c - vcmv)
let rp2 = (vp2b - vcmv)/(vp2a - vcmv)
let rn2 = (vn2b - vcmv)/(vn2a - vcmv)
let sp2 = (vp2d - vcmv)/(vp2c - vcmv)
let sn2 = (vn2d - vcmv)/(vn2c - vcmv)
let rp3 = (vp3b - vcmv)/(vp3a - vcmv)
let rn3 = (vn3b - vcmv)/(vn3a - vcmv)
let sp3 = (vp3d - vcmv)/(vp3c - vcmv)
let sn3 = (vn3d - vcmv)/(vn3c - vcmv)
let rp4 = (vp4b - vcmv)/(vp4a - vcmv)
let rn4 = (vn4b - vcmv)/(vn4a - vcmv)
let sp4 = (vp4d - vcmv)/(vp4c - vcmv)
let sn4 = (vn4d - vcmv)/(vn4c - vcmv)
let rp5 = (vp5b - vcmv)/(vp5a - vcmv)
let rn5 = (vn5b - vcmv)/(vn5a - vcmv)
let sp5 = (vp5d - vcmv)/(vp5c - vcmv)
let sn5 = (vn5d - vcmv)/(vn5c - vcmv)
let worstres = 0
if abs(rp0) > worstres
  let worstres = abs(rp0)
end
if abs(rn0) > worstres
  let worstres = abs(rn0)
end
if abs(sp0) > worstres
  let worstres = abs(sp0)
end
if abs(sn0) > worstres
  let worstres = abs(sn0)
end
if abs(rp1) > worstres
  let worstres = abs(rp1)
end
if abs(rn1) > worstres
  let worstres = abs(rn1)
end
if abs(sp1) > worstres
  let worstres = abs(sp1)
end
if abs(sn1) > worstres
  let worstres = abs(sn1)
end
if abs(rp2) > worstres
  let worstres = abs(rp2)
end
if abs(rn2) > worstres
  let worstres = abs(rn2)
end
if abs(sp2) > worstres
  let worstres = abs(sp2)
end
if abs(sn2) > worstres
  let worstres = abs(sn2)
end
if abs(rp3) > worstres
  let worstres = abs(rp3)
end
if abs(rn3) > worstres
  let worstres = abs(rn3)
end
if abs(sp3) > worstres
  let worstres = abs(sp3)
end
if abs(sn3) > worstres
  let worstres = abs(sn3)
end
if abs(rp4) > worstres
  let worstres = abs(rp4)
end
if abs(rn4) > worstres
  let worstres = abs(rn4)
end
if abs(sp4) > worstres
  let worstres = abs(sp4)
end
if abs(sn4) > worstres
  let worstres = abs(sn4)
end
if abs(rp5) > worstres
  let worstres = abs(rp5)
end
if abs(rn5) > worstres
  let worstres = abs(rn5)
end
if abs(sp5) > worstres
  let worstres = abs(sp5)
end
if abs(sn5) > worstres
  let worstres = abs(sn5)
end

* --------------------------------------------------------------------------
* Dump time constant at tau_d = 0.5 Ts
* --------------------------------------------------------------------------
let taup = 2e-9/ln(ia/ib)
let taun = 2e-9/ln(ic/id)
let tau_ns = 1e9*taup
if taun > taup
  let tau_ns = 1e9*taun
end

let charge_error_pct = 100*worst
let charge_error_nominal_pct = 100*worstnom
let residue_pct = 100*worstres
let i_dac2_ua = 1e6*idac2
let i_vdd_ua = 1e6*iddavg
print charge_error_pct charge_error_nominal_pct residue_pct tau_ns i_dac2_ua i_vdd_ua
print ed0 ed1 ed2 ed3 ed4 ed5
print ep0 en0 ep1 en1 ep2 en2 ep3 en3 ep4 en4 ep5 en5
.endc

.end
