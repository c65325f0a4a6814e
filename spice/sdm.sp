* ==========================================================================
* sdm.sp  Meitrak modulator top level
* ==========================================================================
* Included by the whole-loop benches; not a listed cell. The split
* summing-node and CMFB ports of the integrators are joined here.

.subckt sdm inp inn vrefp vrefn vcm ibias clk rst_n dsel0 dsel1 dsel2 dsel3 dsel4
+ dout clk0 vdd vss

* ---- bias and replica ----------------------------------------------------
xbias  ibias vrefp vcm ib1 ib2 pb nb vdd vss eld_bias

* ---- loop filter ---------------------------------------------------------
* Both integrators are held at zero until the synchronised reset is released.
xint1  inp inn d1p d1n s1p s1n s1p s1n o1p o1n cm1 cm1 ib1 vcm rst_sync_n vdd vss int1
xint2  o1p o1n d2p d2n s2p s2n s2p s2n o2p o2n cm2 cm2 ib2 vcm rst_sync_n vdd vss int2

* ---- quantizer, delay and retiming ---------------------------------------
xcmp   o2p o2n clk0 q qb vdd vss comparator
xdly   clk0 clkd dsel0 dsel1 dsel2 dsel3 dsel4 vdd vss delay_line
xctrl  clk rst_n q clkd stopr stopf clk0 dout doutb up dn md rst3 rst_sync_n vdd vss eld_ctrl

* ---- feedback ------------------------------------------------------------
xdac   dout doutb d1p d1n d2p d2n stopr stopf vrefp vrefn vdd vss dac
xcomp  up dn md rst3 s2p s2n pb nb vcm vdd vss eld_comp

* ---- local decoupling ---------------------------------------------------
* The DAC1 pre-drivers pull sharp currents from vdd, and without local
* charge the supply pin rings against its bond wire and board.
xdec_vdd   vdd   vss cap_cmim w=40u l=40u      $ 2.4 pF, one of two
xdec_vdd2  vdd   vss cap_cmim w=40u l=40u
xdec_refp  vrefp vss cap_cmim w=30u l=30u      $ 1.4 pF
xdec_refn  vrefn vss cap_cmim w=30u l=30u

* ---- wire loads between blocks -------------------------------------------
xw_o1p o1p vss cparasitic c=8f
xw_o1n o1n vss cparasitic c=8f
xw_o2p o2p vss cparasitic c=5f
xw_o2n o2n vss cparasitic c=5f
xw_d1p d1p vss cparasitic c=6f
xw_d1n d1n vss cparasitic c=6f
xw_d2p d2p vss cparasitic c=4f
xw_d2n d2n vss cparasitic c=4f
xw_clk0 clk0 vss cparasitic c=10f
xw_clkd clkd vss cparasitic c=4f
xw_dout dout vss cparasitic c=6f
xw_doutb doutb vss cparasitic c=4f
xw_stopr stopr vss cparasitic c=3f
xw_stopf stopf vss cparasitic c=3f
xw_q q vss cparasitic c=3f
.ends sdm
