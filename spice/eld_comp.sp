* ==========================================================================
* eld_comp.sp  Loop-delay compensation, steered sources, Cc and Rc
* ==========================================================================
.subckt eld_comp up dn md rst3 outp outn pb nb vcm vdd vss

* --------------------------------------------------------------------------
* Local inverters
* --------------------------------------------------------------------------
xupn   upb   up    vss vss sg13_lv_nmos w=1u    l=0.13u
xupp   upb   up    vdd vdd sg13_lv_pmos w=2u    l=0.13u
xdnn   dnb   dn    vss vss sg13_lv_nmos w=1u    l=0.13u
xdnp   dnb   dn    vdd vdd sg13_lv_pmos w=2u    l=0.13u
xmdn   mdb   md    vss vss sg13_lv_nmos w=1u    l=0.13u
xmdp   mdb   md    vdd vdd sg13_lv_pmos w=2u    l=0.13u
xrsn   rstb  rst3  vss vss sg13_lv_nmos w=1u    l=0.13u
xrsp   rstb  rst3  vdd vdd sg13_lv_pmos w=2u    l=0.13u

* Second stage for the PMOS dummies, so that they turn on only after the
* switch they serve is off
xrdn   rstd  rstb  vss vss sg13_lv_nmos w=1u    l=0.13u
xrdp   rstd  rstb  vdd vdd sg13_lv_pmos w=2u    l=0.13u
xmmn   mdd   mdb   vss vss sg13_lv_nmos w=1u    l=0.13u
xmmp   mdd   mdb   vdd vdd sg13_lv_pmos w=2u    l=0.13u

* --------------------------------------------------------------------------
* Current sources, mirrors of the replica
* --------------------------------------------------------------------------
xsrcp  srcp  pb    vdd vdd sg13_lv_pmos w=16.21u l=4u   ng=4  $ xrsrc in eld_bias plus 1.3 %, trimmed on comp_block and comp
xsrcn  srcn  pb    vdd vdd sg13_lv_pmos w=16.21u l=4u   ng=4
xsnkp  snkp  nb    vss vss sg13_lv_nmos w=3.04u l=12u          $ xnbd1 plus 1.3 %
xsnkn  snkn  nb    vss vss sg13_lv_nmos w=3.04u l=12u

* --------------------------------------------------------------------------
* Steering, outp side
* --------------------------------------------------------------------------
xspc   ccp   dnb   srcp vdd sg13_lv_pmos w=2u    l=0.13u      $ narrow, for less charge at each edge
xspd   vcm   dn    srcp vdd sg13_lv_pmos w=2u    l=0.13u
xnpc   ccp   up    snkp vss sg13_lv_nmos w=1u    l=0.13u
xnpd   vcm   upb   snkp vss sg13_lv_nmos w=1u    l=0.13u

* --------------------------------------------------------------------------
* Steering, outn side
* --------------------------------------------------------------------------
xsnc   ccn   upb   srcn vdd sg13_lv_pmos w=2u    l=0.13u
xsnd   vcm   up    srcn vdd sg13_lv_pmos w=2u    l=0.13u
xnnc   ccn   dn    snkn vss sg13_lv_nmos w=1u    l=0.13u
xnnd   vcm   dnb   snkn vss sg13_lv_nmos w=1u    l=0.13u

* --------------------------------------------------------------------------
* Cc and RST3 switches
* --------------------------------------------------------------------------
* The PMOS carries the reset from above vcm and the NMOS from below. Each
* has a dummy on Cc that takes back its channel and overlap charge.
xccp   ccp   vss   cap_cmim w=11.55u l=11.55u                 $ 0.2 pF
xccn   ccn   vss   cap_cmim w=11.55u l=11.55u
xrpp   ccp   rstb  vcm  vdd sg13_lv_pmos w=24u   l=0.13u ng=4  $ 2 kohm at 0.6 V and slow
xrnp   ccn   rstb  vcm  vdd sg13_lv_pmos w=24u   l=0.13u ng=4
xrpn   ccp   rst3  vcm  vss sg13_lv_nmos w=6u    l=0.13u
xrnn   ccn   rst3  vcm  vss sg13_lv_nmos w=6u    l=0.13u
xrpd   ccp   rstd  ccp  vdd sg13_lv_pmos w=12u   l=0.13u ng=2  $ half of xrpp
xrnd   ccn   rstd  ccn  vdd sg13_lv_pmos w=12u   l=0.13u ng=2
xrpe   ccp   rstb  ccp  vss sg13_lv_nmos w=6u    l=0.13u       $ full size, half left 2.5 fC on Cc
xrne   ccn   rstb  ccn  vss sg13_lv_nmos w=6u    l=0.13u

* --------------------------------------------------------------------------
* Rc and MD switches
* --------------------------------------------------------------------------
* The switch sits on the virtual-ground side of Rc, so that most of its
* channel charge at turn-off goes to outp and not to Cc.
xrcp   ccp   mxp   vss  rppd w=1u l=5.8u                      $ 1.56 kohm at typ
xrcn   ccn   mxn   vss  rppd w=1u l=5.8u
xmpp   mxp   mdb   outp vdd sg13_lv_pmos w=24u   l=0.13u ng=4
xmnp   mxn   mdb   outn vdd sg13_lv_pmos w=24u   l=0.13u ng=4
xmpn   mxp   md    outp vss sg13_lv_nmos w=4u    l=0.13u
xmnn   mxn   md    outn vss sg13_lv_nmos w=4u    l=0.13u
xmpd   mxp   mdd   mxp  vdd sg13_lv_pmos w=12u   l=0.13u ng=2  $ half of xmpp
xmnd   mxn   mdd   mxn  vdd sg13_lv_pmos w=12u   l=0.13u ng=2
xmpe   mxp   mdb   mxp  vss sg13_lv_nmos w=4u    l=0.13u       $ full size, as in RST3
xmne   mxn   mdb   mxn  vss sg13_lv_nmos w=4u    l=0.13u

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
xw1    upb   vss  cparasitic c=1f
xw2    dnb   vss  cparasitic c=1f
xw3    mdb   vss  cparasitic c=2f
xw4    rstb  vss  cparasitic c=2f
xw5    srcp  vss  cparasitic c=1f
xw6    srcn  vss  cparasitic c=1f
xw7    snkp  vss  cparasitic c=1f
xw8    snkn  vss  cparasitic c=1f
xw9    ccp   vss  cparasitic c=2f
xw10   ccn   vss  cparasitic c=2f
xw11   mxp   vss  cparasitic c=1f
xw12   mxn   vss  cparasitic c=1f
xw13   outp  vss  cparasitic c=5f
xw14   outn  vss  cparasitic c=5f
xw15   pb    vss  cparasitic c=3f
xw16   nb    vss  cparasitic c=3f
xw17   rstd  vss  cparasitic c=1f
xw18   mdd   vss  cparasitic c=1f
.ends eld_comp
