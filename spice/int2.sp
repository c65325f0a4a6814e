* ==========================================================================
* int2.sp  Second integrator, ota2 with input and DAC resistors
* ==========================================================================

.subckt int2 inp inn dp dn sp sn gp gn outp outn cmo cmg ib vcm rst_n vdd vss

* --------------------------------------------------------------------------
* Input and DAC resistors, integrating capacitors
* --------------------------------------------------------------------------
* R2 = 2 x 15 k (1.4x below the loop's 42 k, beside C1 1.4x larger) and R_dac2 = 2 x 40 k, the 40 k unit shared with the bias replica
xr2p1   inp  r2p  vss  rppd  w=1u  l=57.8u
xr2p2   r2p  sp   vss  rppd  w=1u  l=57.8u
xrdacp1 dn   rdp  vss  rppd  w=1u  l=154.5u
xrdacp2 rdp  sp   vss  rppd  w=1u  l=154.5u
xr2n1   inn  r2n  vss  rppd  w=1u  l=57.8u
xr2n2   r2n  sn   vss  rppd  w=1u  l=57.8u
xrdacn1 dp   rdn  vss  rppd  w=1u  l=154.5u
xrdacn2 rdn  sn   vss  rppd  w=1u  l=154.5u

* C2 = 2 pF as two 1 pF units per side
xc2p1   sp   outn  cap_cmim  w=25.77u  l=25.77u
xc2p2   sp   outn  cap_cmim  w=25.77u  l=25.77u
xc2n1   sn   outp  cap_cmim  w=25.77u  l=25.77u
xc2n2   sn   outp  cap_cmim  w=25.77u  l=25.77u

* --------------------------------------------------------------------------
* ota2 bias
* --------------------------------------------------------------------------
xrb     ib   nbr  vss  rppd          w=1u   l=53.9u                      $ ib x R lifts the cascode gates above nbr
xmb     nbr  nbr  vss  vss  sg13_lv_nmos  w=8u   l=1u    ng=2            $ 20 uA reference, low Vov leaves room under the cascodes
xmt     tail nbt  vss  vss  sg13_lv_nmos  w=56u  l=1u    ng=14           $ 7x reference, 140 uA tail for UGF at fast

* The tail gate is filtered from nbr so that the tail's Cgd cannot lift its
* own gate and the sink gates when the input common mode moves.
xrt     nbr  nbt  vss  rppd      w=0.5u  l=50u                           $ 26 k
xct     nbt  vss       cap_cmim  w=14u   l=14u                           $ 0.3 pF

* --------------------------------------------------------------------------
* ota2 first stage
* --------------------------------------------------------------------------
xm1p    x1p  gp   tail vss  sg13_lv_nmos  w=256u l=1u    ng=32           $ 70 uA, 256 um2 for sigma(Vos) under 0.5 mV, 1u halves the dl term
xm1n    x1n  gn   tail vss  sg13_lv_nmos  w=256u l=1u    ng=32           $ as xm1p
xm3p    x1p  lg   vdd  vdd  sg13_lv_pmos  w=60u  l=1u    ng=12           $ 56 uA of the 73 uA, 60 um2 at 0.36 gm1 for offset, W sets the trim
xm3n    x1n  lg   vdd  vdd  sg13_lv_pmos  w=60u  l=1u    ng=12           $ as xm3p
xm4p    x1p  cmg  vdd  vdd  sg13_lv_pmos  w=16u  l=1u    ng=4            $ CMFB trim, 12 to 25 uA over the corners, 16 um2 for offset
xm4n    x1n  cmg  vdd  vdd  sg13_lv_pmos  w=16u  l=1u    ng=4            $ as xm4p

* The pair is sized for offset, not for speed. Its 0.72 pF of gate
* capacitance per side loads each output through C2, which lowers the second
* pole, so Cc is larger and the loop UGF falls to about 145 MHz at typ.
*
* The loads take their gates from the common mode of x1p and x1n, so the
* first stage holds its own common mode at 1/gm of the loads. With the loads
* on cmg the tail conductance was integrated on Cc and the common-mode loop
* broken at cmo/cmg had a right-half-plane pole.
xrlp    x1p  lg   vss  rppd      w=0.5u  l=200u                          $ 100 k, no bypass capacitor because it cost ota2 margin
xrln    x1n  lg   vss  rppd      w=0.5u  l=200u                          $ as xrlp

* In reset the 100 k loads and the 1 pF of load gate left lg 0.2 V high
* after the supply ramp, and the outputs settled 400 ns later. A switch ties
* lg to each side while rst_n is low. An 8u switch with 3 k or 6 k in series settled slower at slow.
xlsp    x1p  rst_n lg   vdd  sg13_lv_pmos  w=2u   l=0.13u                $ a few k, the hold stays within 3 mV at typ
xlsn    x1n  rst_n lg   vdd  sg13_lv_pmos  w=2u   l=0.13u                $ as xlsp

* --------------------------------------------------------------------------
* ota2 second stage and Miller compensation
* --------------------------------------------------------------------------
xm5p    outp x1p  vdd  vdd  sg13_lv_pmos  w=100u l=0.5u  ng=25           $ 160 uA, gm for the non-dominant pole
xm5n    outn x1n  vdd  vdd  sg13_lv_pmos  w=100u l=0.5u  ng=25           $ as xm5p
xm6p    s6p  ns   vss  vss  sg13_lv_nmos  w=64u  l=1u    ng=16           $ 8x reference, 160 uA sink
xm6cp   outp ib   s6p  vss  sg13_lv_nmos  w=64u  l=0.5u  ng=16           $ cascode, keeps the gain near 60 dB
xm6n    s6n  ns   vss  vss  sg13_lv_nmos  w=64u  l=1u    ng=16           $ as xm6p
xm6cn   outn ib   s6n  vss  sg13_lv_nmos  w=64u  l=0.5u  ng=16           $ as xm6cp

* Tail feedforward to the sinks. C2 returns the output common mode to the
* input gates, and the tail conductance turns it into first-stage current
* that M5 passes to the outputs. The tail node drives the sink gates through
* xcff so that the sinks take that current back above the corner set by xrs
* and the sink gates.
xrs     nbr  ns   vss  rppd      w=0.5u  l=30u                           $ 16 k
xcff    tail ns        cap_cmim  w=22u   l=22u                           $ 0.73 pF

* In reset C2 is shorted and the tail follows the output common mode, so
* xcff charged through 16 k left a 100 ns tail on ns and the outputs. About
* 7 k more from ns to nbr during reset settles xcff in time. With 5 k (2u
* switch and 1.6 k) the outputs fell until the tail switched off, and the
* stage latched at slow.
xrsw    ns   rst   nsk  vss  sg13_lv_nmos  w=4u   l=0.13u                $ 1.7 k at ss
xrsk    nsk  nbr  vss  rppd      w=0.5u  l=10u                           $ 5.3 k, ns settles with xcff in reset


xrzp    x1p  zp   vss  rppd      w=1u  l=5u                              $ 1.3 k nulling resistor, longer lost ff_cold, shorter lost fast
xccp    zp   outp      cap_cmim  w=28u  l=28u                            $ 1.18 pF Miller capacitor, UGF below the pole of the pair load
xrzn    x1n  zn   vss  rppd      w=1u  l=5u                              $ as xrzp
xccn    zn   outn      cap_cmim  w=28u  l=28u                            $ as xccp

* --------------------------------------------------------------------------
* Common-mode feedback
* --------------------------------------------------------------------------
xrsp    outp cms  vss  rppd      w=0.5u  l=311u                          $ 160 k sense, light next to the 42 k load
xrsn    outn cms  vss  rppd      w=0.5u  l=311u                          $ as xrsp
xcsp    outp cms       cap_cmim  w=5u  l=5u                              $ feedforward zero in the CM loop
xcsn    outn cms       cap_cmim  w=5u  l=5u                              $ as xcsp

xm9     tcm  nbr  vss  vss  sg13_lv_nmos  w=6u   l=1u    ng=3            $ 0.75x reference, 15 uA CMFB tail covers the trim range
xm7     ycm  vcm  tcm  vss  sg13_lv_nmos  w=4u   l=0.5u  ng=1            $ CMFB pair at the vcm side
xm8     cmo  cms  tcm  vss  sg13_lv_nmos  w=4u   l=0.5u  ng=1            $ CMFB pair at the sense side
xm11    ycm  ycm  vdd  vdd  sg13_lv_pmos  w=4u   l=0.5u  ng=1            $ matches xm10
xm10    cmo  cmo  vdd  vdd  sg13_lv_pmos  w=4u   l=0.5u  ng=1            $ diode that xm4 mirrors at 2:1, small gate load on cmo

* --------------------------------------------------------------------------
* Reset switches across C2
* --------------------------------------------------------------------------
xrin    rst   rst_n vss  vss  sg13_lv_nmos  w=1u   l=0.13u
xrip    rst   rst_n vdd  vdd  sg13_lv_pmos  w=2u   l=0.13u

* PMOS switches alone, with their wells on the summing nodes, as in int1, so
* that no reset state holds the summing nodes near ground.
xswpp   outn rst_n sp   sp   sg13_lv_pmos  w=16u   l=0.13u ng=4           $ 7 mV at slow with the 3.2 uA of DAC2 in reset
xswnp   outp rst_n sn   sn   sg13_lv_pmos  w=16u   l=0.13u ng=4           $ as xswpp

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
xwsp    sp   vss  cparasitic  c=10f
xwsn    sn   vss  cparasitic  c=10f
xwgp    gp   vss  cparasitic  c=3f
xwgn    gn   vss  cparasitic  c=3f
xwx1p   x1p  vss  cparasitic  c=3f
xwx1n   x1n  vss  cparasitic  c=3f
xwop    outp vss  cparasitic  c=10f
xwon    outn vss  cparasitic  c=10f
xwtail  tail vss  cparasitic  c=2f
xwlg    lg   vss  cparasitic  c=3f
xwns    ns   vss  cparasitic  c=3f
xwnbt   nbt  vss  cparasitic  c=2f
xwnsk   nsk  vss  cparasitic  c=2f
xwcms   cms  vss  cparasitic  c=2f
xwcmo   cmo  vss  cparasitic  c=3f
xwcmg   cmg  vss  cparasitic  c=3f
xwib    ib   vss  cparasitic  c=3f
xwrstn  rst_n vss cparasitic  c=3f
xwrst   rst  vss  cparasitic  c=3f
xwswp   sp   vss  cparasitic  c=15f                                 $ well of xswpp
xwswn   sn   vss  cparasitic  c=15f                                 $ well of xswnp

.ends int2
