* ==========================================================================
* eld_bias.sp  Bias distribution and DAC2 current replica
* ==========================================================================
.subckt eld_bias ibias vrefp vcm ib1 ib2 pb nb vdd vss

* --------------------------------------------------------------------------
* Bias input and integrator bias outputs
* --------------------------------------------------------------------------
xin    ibias ibias vss vss sg13_lv_nmos w=4u   l=2u   $ 20 uA diode, long for mirror ratio
xmir   pbias ibias vss vss sg13_lv_nmos w=4u   l=2u   $ 1:1 into the PMOS diode
xpdio  pbias pbias vdd vdd sg13_lv_pmos w=16u  l=2u   $ 20 uA at about 0.5 V source-gate
xib1   ib1   gmp   vdd vdd sg13_lv_pmos w=8u   l=2u   ng=2   $ int1 bias, half of the constant-gm cell
xib1f  ib1   pbias vdd vdd sg13_lv_pmos w=10u  l=2u   ng=2   $ int1 bias, fixed part, 12.5 uA
xib2   ib2   pbias vdd vdd sg13_lv_pmos w=16u  l=2u   $ int2 bias, 1:1

* ota1's pair runs in weak inversion, where a fixed current leaves its gm
* falling with temperature. The cell below sets gm = ln(4)/R on xgn1, which
* runs at the current density of the int1 pair, and half of its current goes
* to ib1 beside a fixed part from ibias. The cell alone lifted the int1
* current at fast so far that the ota1 common-mode loop lost its margin.
xgn1   gmn   gmn   vss vss sg13_lv_nmos w=73u  l=2u   ng=8   $ int1 pair density, long to hold the current against vdd
xgn2   gmp   gmn   gms vss sg13_lv_nmos w=292u l=2u   ng=32  $ 4x xgn1
xgr    gms   vss   vss rppd w=1u l=8.5u                       $ 2.2 k, about 26 uA in the cell at typ
xgp1   gmn   gmp   vdd vdd sg13_lv_pmos w=16u  l=2u   ng=4
xgp2   gmp   gmp   vdd vdd sg13_lv_pmos w=16u  l=2u   ng=4

* Start-up. Until xgn1 carries more than 5 uA, gmk stays high and xgkd pulls
* gmp down. Without it the cell sits at zero current, and a trickle alone
* left ib1 settling for 300 ns at slow through the gate of xgn1 and xgn2.
xgks   gmk   pbias vdd vdd sg13_lv_pmos w=4u   l=2u           $ 5 uA, a quarter of xpdio
xgkn   gmk   gmn   vss vss sg13_lv_nmos w=73u  l=2u   ng=8   $ copy of xgn1
xgkd   gmp   gmk   vss vss sg13_lv_nmos w=1u   l=1u
xw12   gmn   vss cparasitic c=3f
xw13   gmp   vss cparasitic c=5f
xw14   gms   vss cparasitic c=2f
xw15   gmk   vss cparasitic c=2f

* --------------------------------------------------------------------------
* Replica amplifier
* --------------------------------------------------------------------------
* The output is pb itself, and the gates of the PMOS mirrors on it (about
* 3 pF) form the dominant pole. The loop closes through a PMOS copy alone,
* so the large NMOS mirror gates on nb stay outside it. The loads run at
* the current density of xrsrc, so that amid and pb sit at one level and
* the systematic offset vanishes.
xtail  tail  ibias vss vss sg13_lv_nmos w=2u   l=2u          $ 10 uA, slews pb faster
xinfb  amid  rep   tail vss sg13_lv_nmos w=4u   l=8u          $ 0.4 % of I_DAC2 per sigma of offset
xinref pb    vrefp tail vss sg13_lv_nmos w=4u   l=8u
xldd   amid  amid  vdd vdd sg13_lv_pmos w=12.8u l=4u         $ 5 uA at the density of xrsrc
xldo   pb    amid  vdd vdd sg13_lv_pmos w=12.8u l=4u

* --------------------------------------------------------------------------
* Replica of R_dac2/2 and its mirrors
* --------------------------------------------------------------------------
* xrsrc drives the resistor from rep, which the loop holds at vrefp, to
* vcm. xsrc1, xsrc2 and the nb diodes set nb for the sinks outside the
* loop. Their drains sit near the mean level of Cc, as those of the copies
* in eld_comp do.
xrep   rep   vcm   vss rppd w=1u l=154.5u                     $ one R_dac2 unit (40 kohm), so it tracks R_dac2/2
xrsrc  rep   pb    vdd vdd sg13_lv_pmos w=16u  l=4u   ng=4   $ as the eld_comp sources, 0.3 % per sigma
xsrc1  nb    pb    vdd vdd sg13_lv_pmos w=16u  l=4u   ng=4
xsrc2  nb    pb    vdd vdd sg13_lv_pmos w=16u  l=4u   ng=4
xnbd1  nb    nb    vss vss sg13_lv_nmos w=3u   l=12u         $ as the eld_comp sinks, 0.65 % per sigma
xnbd2  nb    nb    vss vss sg13_lv_nmos w=3u   l=12u         $ two units, so that nb settles in 20 ns

* --------------------------------------------------------------------------
* Start-up of pb
* --------------------------------------------------------------------------
* pb comes up with vdd through the source gates. Until the sense copy of
* xrsrc carries more than 1.5 uA, kickb stays low and xkd draws up to 40 uA
* from pb. In operation kickb sits at vdd.
xks    kickb pb    vdd vdd sg13_lv_pmos w=8u   l=4u   ng=2   $ half of xrsrc
xkr    kickb ibias vss vss sg13_lv_nmos w=0.6u l=4u          $ 1.5 uA threshold
xkd    kx    kickb pb  vdd sg13_lv_pmos w=1u   l=0.5u
xkc    kx    ibias vss vss sg13_lv_nmos w=8u   l=2u          $ 40 uA limit on the pull-down

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
xw1    ibias vss cparasitic c=3f
xw2    pbias vss cparasitic c=3f
xw3    ib1   vss cparasitic c=10f
xw4    ib2   vss cparasitic c=10f
xw5    tail  vss cparasitic c=1f
xw6    amid  vss cparasitic c=1f
xw7    rep   vss cparasitic c=3f
xw8    pb    vss cparasitic c=10f
xw9    nb    vss cparasitic c=10f
xw10   kickb vss cparasitic c=2f
xw11   kx    vss cparasitic c=1f
.ends eld_bias
