* ==========================================================================
* dac.sp  NRZ feedback switches for DAC1 and DAC2
* ==========================================================================

.subckt dac d db d1p d1n d2p d2n stopr stopf vrefp vrefn vdd vss

* ---- DAC1 predrivers -----------------------------------------------------
xpa_n  d1p_g  d      vss    vss   sg13_lv_nmos w=3u  l=0.13u ng=2   $ drives 108 um of DAC1 gate in about 0.1 ns
xpa_p  d1p_g  d      vdd    vdd   sg13_lv_pmos w=6u  l=0.13u ng=3   $ twice the NMOS for equal edges
xpb_n  d1n_g  db     vss    vss   sg13_lv_nmos w=3u  l=0.13u ng=2   $ as xpa_n
xpb_p  d1n_g  db     vdd    vdd   sg13_lv_pmos w=6u  l=0.13u ng=3   $ as xpa_p

* ---- DAC1 switches, into R_dac1 = 10 k -------------------------------------
xs1p_n d1p    d1p_g  vrefn  vss   sg13_lv_nmos w=48u l=0.13u ng=16  $ R_on 73 ohm at ss, 1.08 V, 0 C (limit 100)
xs1p_p d1p    d1p_g  vrefp  vdd   sg13_lv_pmos w=60u l=0.13u ng=20  $ R_on 83 ohm at ss, 1.08 V, 0 C (limit 100)
xs1n_n d1n    d1n_g  vrefn  vss   sg13_lv_nmos w=48u l=0.13u ng=16  $ as xs1p_n
xs1n_p d1n    d1n_g  vrefp  vdd   sg13_lv_pmos w=60u l=0.13u ng=20  $ as xs1p_p

* ---- DAC2 gate buffer -----------------------------------------------------
* The window stop buffer below copies this chain and its load, so any
* change here must be made there too.
xg2a_n d2_a   d      vss    vss   sg13_lv_nmos w=1u  l=0.13u        $ light load on dout
xg2a_p d2_a   d      vdd    vdd   sg13_lv_pmos w=2u  l=0.13u        $ twice the NMOS
xg2b_n d2_g   d2_a   vss    vss   sg13_lv_nmos w=4u  l=0.13u ng=2   $ 20 to 80 % edge of 50 ps on the switch gates at ss
xg2b_p d2_g   d2_a   vdd    vdd   sg13_lv_pmos w=8u  l=0.13u ng=4   $ twice the NMOS
xg2c_n d2_ab  db     vss    vss   sg13_lv_nmos w=1u  l=0.13u        $ as xg2a_n
xg2c_p d2_ab  db     vdd    vdd   sg13_lv_pmos w=2u  l=0.13u        $ as xg2a_p
xg2d_n d2_gb  d2_ab  vss    vss   sg13_lv_nmos w=4u  l=0.13u ng=2   $ as xg2b_n
xg2d_p d2_gb  d2_ab  vdd    vdd   sg13_lv_pmos w=8u  l=0.13u ng=4   $ as xg2b_p

* ---- DAC2 switches, into R_dac2 = 80 k -------------------------------------
* R_on is kept near 0.5% of R_dac2 because the eld_bias replica has no
* switch in series, so R_on shows up as a ratio error of the compensation.
xs2p_n d2p    d2_gb  vrefn  vss   sg13_lv_nmos w=8u  l=0.13u ng=4   $ R_on 477 ohm at ss
xs2p_p d2p    d2_gb  vrefp  vdd   sg13_lv_pmos w=12u l=0.13u ng=6   $ R_on 410 ohm at ss
xs2n_n d2n    d2_g   vrefn  vss   sg13_lv_nmos w=8u  l=0.13u ng=4   $ as xs2p_n
xs2n_p d2n    d2_g   vrefp  vdd   sg13_lv_pmos w=12u l=0.13u ng=6   $ as xs2p_p

* ---- window stop buffer, a copy of the DAC2 gate buffer --------------------
* stopr follows the gate of the d2n switches and stopf that of the d2p
* switches, so the window flip-flops are clocked when the DAC2 current
* turns. The dummy switches swing between the references as the real ones
* do, which keeps their gate load, Miller part included, the same. The
* flip-flop clock pin (about 2 fF) stands in for part of the gate wire.
xta_n  st_a   d      vss    vss   sg13_lv_nmos w=1u  l=0.13u        $ as xg2a_n
xta_p  st_a   d      vdd    vdd   sg13_lv_pmos w=2u  l=0.13u        $ as xg2a_p
xtb_n  stopr  st_a   vss    vss   sg13_lv_nmos w=4u  l=0.13u ng=2   $ as xg2b_n
xtb_p  stopr  st_a   vdd    vdd   sg13_lv_pmos w=8u  l=0.13u ng=4   $ as xg2b_p
xtc_n  st_ab  db     vss    vss   sg13_lv_nmos w=1u  l=0.13u        $ as xg2c_n
xtc_p  st_ab  db     vdd    vdd   sg13_lv_pmos w=2u  l=0.13u        $ as xg2c_p
xtd_n  stopf  st_ab  vss    vss   sg13_lv_nmos w=4u  l=0.13u ng=2   $ as xg2d_n
xtd_p  stopf  st_ab  vdd    vdd   sg13_lv_pmos w=8u  l=0.13u ng=4   $ as xg2d_p
xdr_n  dum_r  stopr  vrefn  vss   sg13_lv_nmos w=8u  l=0.13u ng=4   $ as xs2n_n
xdr_p  dum_r  stopr  vrefp  vdd   sg13_lv_pmos w=12u l=0.13u ng=6   $ as xs2n_p
xdf_n  dum_f  stopf  vrefn  vss   sg13_lv_nmos w=8u  l=0.13u ng=4   $ as xs2p_n
xdf_p  dum_f  stopf  vrefp  vdd   sg13_lv_pmos w=12u l=0.13u ng=6   $ as xs2p_p

* ---- estimated wire loads ------------------------------------------------
xw_d1p_g d1p_g  vss cparasitic c=5f
xw_d1n_g d1n_g  vss cparasitic c=5f
xw_d1p   d1p    vss cparasitic c=4f
xw_d1n   d1n    vss cparasitic c=4f
xw_d2p   d2p    vss cparasitic c=2f
xw_d2n   d2n    vss cparasitic c=2f
xw_d     d      vss cparasitic c=3f
xw_db    db     vss cparasitic c=3f
xw_d2_a  d2_a   vss cparasitic c=1f
xw_d2_ab d2_ab  vss cparasitic c=1f
xw_d2_g  d2_g   vss cparasitic c=3f
xw_d2_gb d2_gb  vss cparasitic c=3f
xw_st_a  st_a   vss cparasitic c=1f
xw_st_ab st_ab  vss cparasitic c=1f
xw_stopr stopr  vss cparasitic c=1f
xw_stopf stopf  vss cparasitic c=1f
xw_dum_r dum_r  vss cparasitic c=6f
xw_dum_f dum_f  vss cparasitic c=6f

.ends dac
