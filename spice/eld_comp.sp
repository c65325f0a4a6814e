* ==========================================================================
* eld_comp.sp  Loop-delay compensation, steered sources, Cc and Rc
* ==========================================================================
.subckt eld_comp up dn md rst3 outp outn pb nb vcm vdd vss

* --------------------------------------------------------------------------
* Local inverters
* --------------------------------------------------------------------------
xupn   upb   up   vss vss sg13_lv_nmos w=1u   l=0.13u
xupp   upb   up   vdd vdd sg13_lv_pmos w=2u   l=0.13u
xdnn   dnb   dn   vss vss sg13_lv_nmos w=1u   l=0.13u
xdnp   dnb   dn   vdd vdd sg13_lv_pmos w=2u   l=0.13u
xmdn   mdb   md   vss vss sg13_lv_nmos w=1u   l=0.13u  $ drives the wide MD gates
xmdp   mdb   md   vdd vdd sg13_lv_pmos w=2u   l=0.13u
xrsn   rstb  rst3 vss vss sg13_lv_nmos w=1u   l=0.13u
xrsp   rstb  rst3 vdd vdd sg13_lv_pmos w=2u   l=0.13u

* --------------------------------------------------------------------------
* Current sources, mirrors of the replica
* --------------------------------------------------------------------------
xsrcp  srcp  pb   vdd vdd sg13_lv_pmos w=16u l=4u    $ long for output resistance over the Cc swing
xsrcn  srcn  pb   vdd vdd sg13_lv_pmos w=16u l=4u
xsnkp  snkp  nb   vss vss sg13_lv_nmos w=2u  l=8u    $ long, DIBL is the largest ratio error
xsnkn  snkn  nb   vss vss sg13_lv_nmos w=2u  l=8u

* --------------------------------------------------------------------------
* Steering, outp side
* --------------------------------------------------------------------------
xspc   ccp   dnb  srcp vdd sg13_lv_pmos w=4u   l=0.13u  $ small drop, so the source drain hardly moves when steered
xspd   vcm   dn   srcp vdd sg13_lv_pmos w=4u   l=0.13u
xnpc   ccp   up   snkp vss sg13_lv_nmos w=2u   l=0.13u  $ same reason as xspc
xnpd   vcm   upb  snkp vss sg13_lv_nmos w=2u   l=0.13u

* --------------------------------------------------------------------------
* Steering, outn side
* --------------------------------------------------------------------------
xsnc   ccn   upb  srcn vdd sg13_lv_pmos w=4u   l=0.13u
xsnd   vcm   up   srcn vdd sg13_lv_pmos w=4u   l=0.13u
xnnc   ccn   dn   snkn vss sg13_lv_nmos w=2u   l=0.13u
xnnd   vcm   dnb  snkn vss sg13_lv_nmos w=2u   l=0.13u

* --------------------------------------------------------------------------
* Cc and RST3 switches
* --------------------------------------------------------------------------
xccp   ccp   vss  cap_cmim w=11.55u l=11.55u         $ 0.2 pF
xccn   ccn   vss  cap_cmim w=11.55u l=11.55u
xrpn   ccp   rst3 vcm  vss sg13_lv_nmos w=6u   l=0.13u  $ both halves are weak near 0.6 V at the slow corner
xrpp   ccp   rstb vcm  vdd sg13_lv_pmos w=12u  l=0.13u
xrnn   ccn   rst3 vcm  vss sg13_lv_nmos w=6u   l=0.13u
xrnp   ccn   rstb vcm  vdd sg13_lv_pmos w=12u  l=0.13u

* --------------------------------------------------------------------------
* MD switches and Rc
* --------------------------------------------------------------------------
xmpn   ccp   md   rcp  vss sg13_lv_nmos w=8u   l=0.13u  $ about 3 kohm near 0.6 V at slow, wider adds more charge
xmpp   ccp   mdb  rcp  vdd sg13_lv_pmos w=16u  l=0.13u
xmnn   ccn   md   rcn  vss sg13_lv_nmos w=8u   l=0.13u
xmnp   ccn   mdb  rcn  vdd sg13_lv_pmos w=16u  l=0.13u
xrcp   rcp   outp vss  rppd w=1u l=9.4u              $ 2.5 kohm, tau 0.9 ns at typ
xrcn   rcn   outn vss  rppd w=1u l=9.4u

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
xw1    upb   vss  cparasitic c=1f
xw2    dnb   vss  cparasitic c=1f
xw3    mdb   vss  cparasitic c=1f
xw4    rstb  vss  cparasitic c=1f
xw5    srcp  vss  cparasitic c=1f
xw6    srcn  vss  cparasitic c=1f
xw7    snkp  vss  cparasitic c=1f
xw8    snkn  vss  cparasitic c=1f
xw9    ccp   vss  cparasitic c=2f
xw10   ccn   vss  cparasitic c=2f
xw11   rcp   vss  cparasitic c=1f
xw12   rcn   vss  cparasitic c=1f
xw13   outp  vss  cparasitic c=5f
xw14   outn  vss  cparasitic c=5f
xw15   pb    vss  cparasitic c=3f
xw16   nb    vss  cparasitic c=3f
.ends eld_comp
