* ==========================================================================
* dac.sp  NRZ feedback switches for DAC1 and DAC2
* ==========================================================================

.subckt dac d db d1p d1n d2p d2n vrefp vrefn vdd vss

* ---- DAC1 predrivers -----------------------------------------------------
* Crossed so that d and db see the same load: each takes one predriver
* and one DAC2 switch gate.
xpa_n  d1p_g  d      vss    vss   sg13_lv_nmos w=3u  l=0.13u ng=2   $ drives 108 um of DAC1 gate in about 0.1 ns
xpa_p  d1p_g  d      vdd    vdd   sg13_lv_pmos w=6u  l=0.13u ng=3   $ twice the NMOS for equal edges
xpb_n  d1n_g  db     vss    vss   sg13_lv_nmos w=3u  l=0.13u ng=2   $ as xpa_n
xpb_p  d1n_g  db     vdd    vdd   sg13_lv_pmos w=6u  l=0.13u ng=3   $ as xpa_p

* ---- DAC1 switches, into R_dac1 = 10 k -------------------------------------
xs1p_n d1p    d1p_g  vrefn  vss   sg13_lv_nmos w=48u l=0.13u ng=16  $ R_on 73 ohm at ss, 1.08 V, 0 C (limit 100)
xs1p_p d1p    d1p_g  vrefp  vdd   sg13_lv_pmos w=60u l=0.13u ng=20  $ R_on 83 ohm at ss, 1.08 V, 0 C (limit 100)
xs1n_n d1n    d1n_g  vrefn  vss   sg13_lv_nmos w=48u l=0.13u ng=16  $ as xs1p_n
xs1n_p d1n    d1n_g  vrefp  vdd   sg13_lv_pmos w=60u l=0.13u ng=20  $ as xs1p_p

* ---- DAC2 switches, into R_dac2 = 80 k -------------------------------------
* R_on is kept near 0.5% of R_dac2 because the eld_bias replica has no
* switch in series, so R_on shows up as a ratio error of the compensation.
xs2p_n d2p    db     vrefn  vss   sg13_lv_nmos w=8u  l=0.13u ng=4   $ R_on 477 ohm at ss
xs2p_p d2p    db     vrefp  vdd   sg13_lv_pmos w=12u l=0.13u ng=6   $ R_on 410 ohm at ss
xs2n_n d2n    d      vrefn  vss   sg13_lv_nmos w=8u  l=0.13u ng=4   $ as xs2p_n
xs2n_p d2n    d      vrefp  vdd   sg13_lv_pmos w=12u l=0.13u ng=6   $ as xs2p_p

* ---- estimated wire loads ------------------------------------------------
xw_d1p_g d1p_g  vss cparasitic c=5f
xw_d1n_g d1n_g  vss cparasitic c=5f
xw_d1p   d1p    vss cparasitic c=4f
xw_d1n   d1n    vss cparasitic c=4f
xw_d2p   d2p    vss cparasitic c=2f
xw_d2n   d2n    vss cparasitic c=2f
xw_d     d      vss cparasitic c=3f
xw_db    db     vss cparasitic c=3f

.ends dac
