* ==========================================================================
* eld_bias.sp  Bias distribution and DAC2 current replica
* ==========================================================================
.subckt eld_bias ibias vrefp vcm ib1 ib2 pb nb vdd vss

* --------------------------------------------------------------------------
* Bias input and integrator bias outputs
* --------------------------------------------------------------------------
xin    ibias ibias vss vss sg13_lv_nmos w=4u  l=2u   $ 20 uA diode, long for mirror ratio
xmir   pbias ibias vss vss sg13_lv_nmos w=4u  l=2u   $ 1:1 into the PMOS diode
xpdio  pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u   $ 20 uA at about 0.5 V source-gate
xib1   ib1   pbias vdd vdd sg13_lv_pmos w=16u l=2u   $ int1 bias, 1:1
xib2   ib2   pbias vdd vdd sg13_lv_pmos w=16u l=2u   $ int2 bias, 1:1

* --------------------------------------------------------------------------
* Replica amplifier
* --------------------------------------------------------------------------
xtail  tail  ibias vss vss sg13_lv_nmos w=2u  l=4u   $ about 5 uA
xinref gate  vcm   tail vss sg13_lv_nmos w=2u  l=8u   $ long pair, DIBL limits the gain at shorter lengths
xinfb  amid  rep   tail vss sg13_lv_nmos w=2u  l=8u
xldd   amid  amid  vdd vdd sg13_lv_pmos w=8u  l=4u
xldo   gate  amid  vdd vdd sg13_lv_pmos w=8u  l=4u
xcomp  gate  vss   cap_cmim w=31.6u l=31.6u           $ 1.5 pF, dominant pole of the replica loop

* --------------------------------------------------------------------------
* Replica of R_dac2/2 and its sink
* --------------------------------------------------------------------------
* The resistor hangs from vrefp and its low end is held at vcm, so the
* amplifier input sits at 0.6 V, where an NMOS pair still has headroom at 1.08 V.
xrep   vrefp rep  vss rppd w=1u l=154.5u             $ one R_dac2 unit (40 kohm), so it tracks R_dac2/2
xsink  rep   gate  vss vss sg13_lv_nmos w=1u  l=4u    $ gate near the load diode level, low systematic offset

* --------------------------------------------------------------------------
* Gate lines for eld_comp
* --------------------------------------------------------------------------
xcopy  pb    gate  vss vss sg13_lv_nmos w=1u  l=4u    $ same as xsink
xpbd   pb    pb   vdd vdd sg13_lv_pmos w=16u l=4u    $ same as the eld_comp sources
xpnb   nb    pb   vdd vdd sg13_lv_pmos w=16u l=4u
xnbd   nb    nb   vss vss sg13_lv_nmos w=2u  l=8u    $ same as the eld_comp sinks

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
xw1    ibias vss cparasitic c=3f
xw2    pbias vss cparasitic c=3f
xw3    ib1   vss cparasitic c=10f
xw4    ib2   vss cparasitic c=10f
xw5    tail  vss cparasitic c=1f
xw6    amid  vss cparasitic c=1f
xw7    gate  vss cparasitic c=3f
xw8    rep   vss cparasitic c=3f
xw9    pb    vss cparasitic c=10f
xw10   nb    vss cparasitic c=10f
.ends eld_bias
