* ==========================================================================
* int1.sp  First integrator, ota1 with input and DAC resistors
* ==========================================================================

.subckt int1 inp inn dp dn sp sn gp gn outp outn cmo cmg ib vcm rst_n vdd vss

* --------------------------------------------------------------------------
* Input and DAC resistors, integrating capacitors
* --------------------------------------------------------------------------
* 10 k rppd segments, same geometry for R_in and R_dac1 so that they track
xrinp   inp  sp   vss  rppd  w=1u  l=38.5u
xrdacp  dn   sp   vss  rppd  w=1u  l=38.5u
xrinn   inn  sn   vss  rppd  w=1u  l=38.5u
xrdacn  dp   sn   vss  rppd  w=1u  l=38.5u

* C1 = 8.4 pF as four 2.1 pF units per side. C1 is 1.4x larger and R2 in
* int2 1.4x smaller than the loop needs alone, so the int1 state shrinks at
* the same coefficients and stays inside ota1's linear range at fast.
xc1p1   sp   outn  cap_cmim  w=37.35u  l=37.35u
xc1p2   sp   outn  cap_cmim  w=37.35u  l=37.35u
xc1p3   sp   outn  cap_cmim  w=37.35u  l=37.35u
xc1p4   sp   outn  cap_cmim  w=37.35u  l=37.35u
xc1n1   sn   outp  cap_cmim  w=37.35u  l=37.35u
xc1n2   sn   outp  cap_cmim  w=37.35u  l=37.35u
xc1n3   sn   outp  cap_cmim  w=37.35u  l=37.35u
xc1n4   sn   outp  cap_cmim  w=37.35u  l=37.35u

* --------------------------------------------------------------------------
* ota1 bias
* --------------------------------------------------------------------------
xrb     ib   nbr  vss  rppd          w=1u   l=53.9u                      $ ib x R lifts the cascode gates above nbr
xmb     nbr  nbr  vss  vss  sg13_lv_nmos  w=8u   l=1u    ng=2            $ about 26 uA at typ from eld_bias, low Vov leaves room under the cascodes
xmt     tail nbr  vss  vss  sg13_lv_nmos  w=80u  l=1u    ng=20           $ 10x reference, 250 uA tail at typ

* --------------------------------------------------------------------------
* ota1 first stage
* --------------------------------------------------------------------------
xm1p    x1p  gp   tail vss  sg13_lv_nmos  w=128u l=0.7u  ng=32           $ twice the gate area of 64u/0.7u halves the flicker, 0.23 V on the tail at slow
xm1n    x1n  gn   tail vss  sg13_lv_nmos  w=128u l=0.7u  ng=32           $ as xm1p
xm3p    x1p  lg   vdd  vdd  sg13_lv_pmos  w=112u l=1.5u  ng=28           $ 96 uA at typ beside xmxp, 2.1x the area of 80u/1u for flicker
xm3n    x1n  lg   vdd  vdd  sg13_lv_pmos  w=112u l=1.5u  ng=28           $ as xm3p
xm4p    x1p  cmg  s4p  vdd  sg13_lv_pmos  w=12u  l=0.5u  ng=3            $ CMFB trim, about 27 uA of the 125 uA load current at typ
xm4n    x1n  cmg  s4n  vdd  sg13_lv_pmos  w=12u  l=0.5u  ng=3            $ as xm4p
xr4p    vdd  s4p  vss  rppd          w=1u   l=17u                        $ 4.5 k, 3 k left the reset hold at 11 mV at slow
xr4n    vdd  s4n  vss  rppd          w=1u   l=17u                        $ as xr4p

* The cross-coupled pair cancels part of the first stage's differential
* conductance, most of which is the input pair's own (gm/gds of about 17 at
* 100 C), so that the gain holds at low supply and high temperature. It runs
* at the density of the loads, whose width it takes, so that the CMFB trim
* keeps its range and the reset hold its level.
xmxp    x1p  x1n  vdd  vdd  sg13_lv_pmos  w=2.7u l=0.5u  ng=1            $ 6 uA at typ, gm 35 to 49 % of the conductance it cancels
xmxn    x1n  x1p  vdd  vdd  sg13_lv_pmos  w=2.7u l=0.5u  ng=1            $ as xmxp

* The load gates sit at the common mode of x1p and x1n, so the first stage
* holds its own common mode at 1/gm of the loads. Without it the output
* common mode fed back through C1 and the tail conductance is integrated on
* Cc, a positive loop that leaves a right-half-plane pole when cmo/cmg is open.
xrlp    x1p  lg   vss  rppd      w=0.5u  l=77.5u                         $ 40 k, 60 k and 80 k lost the common-mode margin at typ and fast
xrln    x1n  lg   vss  rppd      w=0.5u  l=77.5u                         $ as xrlp
xclp    x1p  lg        cap_cmim  w=9u   l=9u                             $ 0.12 pF, enough above the 40 k x gate pole, less slow tail in the CM loop
xcln    x1n  lg        cap_cmim  w=9u   l=9u                             $ as xclp

* In reset, lg would settle through the 40 k loads into 3 pF of load gate,
* which kept int1 out of its 5 mV band for 220 to 240 ns after the supply
* ramp at typ and slow. A switch with 3 k in series ties lg to each side
* while rst_n is low. The series resistor keeps enough first-stage gain for
* the hold at fast, where the bare switch left 28 mV across C1.
xlsp    x1p  rst_n lrp  vdd  sg13_lv_pmos  w=8u   l=0.13u  ng=2            $ a few hundred ohms, small beside xlrp at every corner
xlrp    lrp  lg   vss  rppd          w=1u   l=11.6u                      $ 3 k
xlsn    x1n  rst_n lrn  vdd  sg13_lv_pmos  w=8u   l=0.13u  ng=2            $ as xlsp
xlrn    lrn  lg   vss  rppd          w=1u   l=11.6u                      $ as xlrp

* --------------------------------------------------------------------------
* ota1 second stage and Miller compensation
* --------------------------------------------------------------------------
xm5p    outp x1p  vdd  vdd  sg13_lv_pmos  w=144u l=0.45u  ng=36          $ 333 uA at typ, short so that little gate hangs on x1 beside Rz
xm5n    outn x1n  vdd  vdd  sg13_lv_pmos  w=144u l=0.45u  ng=36          $ as xm5p
xm6p    s6p  nbr  vss  vss  sg13_lv_nmos  w=100u l=1u    ng=25           $ 12.5x reference, 310 uA sink at typ
xm6cp   outp ib   s6p  vss  sg13_lv_nmos  w=100u l=0.5u  ng=25           $ cascode, needed for 55 dB with the 30 k load
xm6n    s6n  nbr  vss  vss  sg13_lv_nmos  w=100u l=1u    ng=25           $ as xm6p
xm6cn   outn ib   s6n  vss  sg13_lv_nmos  w=100u l=0.5u  ng=25           $ as xm6cp

xrzp    x1p  zp   vss  rppd      w=2u  l=5.2u                            $ 0.71 k, the UGF follows it nearly one to one, so 2u wide for matching
xccp    zp   outp      cap_cmim  w=34.7u  l=34.7u                        $ 1.8 pF Miller capacitor, raised with the 26 uA reference
xrzn    x1n  zn   vss  rppd      w=2u  l=5.2u                            $ as xrzp
xccn    zn   outn      cap_cmim  w=34.7u  l=34.7u                        $ as xccp

* --------------------------------------------------------------------------
* Common-mode feedback
* --------------------------------------------------------------------------
xrsp    outp cms  vss  rppd      w=0.5u  l=311u                          $ 160 k sense, light next to the 30 k load
xrsn    outn cms  vss  rppd      w=0.5u  l=311u                          $ as xrsp
xcsp    outp cms       cap_cmim  w=9u  l=9u                              $ feedforward zero in the CM loop
xcsn    outn cms       cap_cmim  w=9u  l=9u                              $ as xcsp

xm9     tcm  nbr  vss  vss  sg13_lv_nmos  w=16u  l=1u    ng=4            $ 2x reference, 50 uA CMFB tail at typ
xm7     ycm  vcm  tcm  vss  sg13_lv_nmos  w=8u   l=0.5u  ng=2            $ CMFB pair at the vcm side
xm8     cmo  cms  tcm  vss  sg13_lv_nmos  w=8u   l=0.5u  ng=2            $ CMFB pair at the sense side
xm11    ycm  ycm  s11  vdd  sg13_lv_pmos  w=8u   l=0.5u  ng=2            $ matches xm10
xm10    cmo  cmo  s10  vdd  sg13_lv_pmos  w=8u   l=0.5u  ng=2            $ diode that xm4 mirrors at 1.5:1, small gate load on cmo
xr11    vdd  s11  vss  rppd          w=1u   l=17.3u                      $ 4.5 k, 1.5x xr4p so that the mirror keeps its ratio
xr10    vdd  s10  vss  rppd          w=1u   l=17.3u                      $ as xr11

* --------------------------------------------------------------------------
* Reset switches across C1
* --------------------------------------------------------------------------
* The switches are PMOS alone, with their wells on the summing nodes, which
* removes the body effect at 0.6 V and puts the output junction across C1.
* A switch that conducts near ground would let the summing nodes follow the
* outputs down to where the input pair is off, a second reset state that a
* slow supply ramp reaches. A PMOS switch opens there, and R_in and R_dac1
* lift the summing nodes until the pair conducts.
xswpp   outn rst_n sp   sp   sg13_lv_pmos  w=168u  l=0.13u ng=28          $ 168u for the hold at slow with the 26 uA ota1 reference, 144u read 10.5 mV
xswnp   outp rst_n sn   sn   sg13_lv_pmos  w=168u  l=0.13u ng=28          $ as xswpp

.ends int1
