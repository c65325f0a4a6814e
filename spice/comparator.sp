* ==========================================================================
* comparator.sp  StrongARM comparator with NAND set-reset latch
* ==========================================================================

.subckt comparator inp inn clk q qb vdd vss

* ---- clocked tail --------------------------------------------------------
xtail  tail  clk   vss   vss  sg13_lv_nmos w=16u  l=0.13u ng=8  $ wider tail gave no gain at ss, narrower slowed the decision

* ---- input pair ----------------------------------------------------------
* Drawn as separate instances so that each carries its own mismatch.
xin_p  xp    inp   tail  vss  sg13_lv_nmos w=16u  l=0.13u ng=8  $ 10 mV resolves in 0.53 ns at ss, 1.08 V, 0 C (limit 0.6)
xin_n  xn    inn   tail  vss  sg13_lv_nmos w=16u  l=0.13u ng=8  $ as xin_p

* ---- regenerative latch --------------------------------------------------
xlat_np outn outp  xp    vss  sg13_lv_nmos w=2u   l=0.13u ng=2  $ regeneration gm, wider only adds output load
xlat_nn outp outn  xn    vss  sg13_lv_nmos w=2u   l=0.13u ng=2  $ as xlat_np
xlat_pp outn outp  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       $ restores the high side, kept small for output load
xlat_pn outp outn  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       $ as xlat_pp

* ---- reset switches ------------------------------------------------------
xrst_op outp  clk   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       $ precharges the outputs within the 7.8 ns low phase
xrst_on outn  clk   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       $ as xrst_op
xrst_xp xp    clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u       $ precharges the pair drains, removes memory of the last decision
xrst_xn xn    clk   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u       $ as xrst_xp

* ---- set-reset latch -----------------------------------------------------
* outn falls when inp > inn, so it sets q.
xsr_p1 q     outn  vdd   vdd  sg13_lv_pmos w=2u   l=0.13u       $ NAND q = !(outn & qb), strong pull-up on the decision
xsr_p2 q     qb    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u       $ holding device only, weak to speed the reset path
xsr_n1 q     outn  sr_q  vss  sg13_lv_nmos w=1u   l=0.13u       $ series pair, drives one flip-flop D pin
xsr_n2 sr_q  qb    vss   vss  sg13_lv_nmos w=1u   l=0.13u       $ as xsr_n1
xsr_p3 qb    outp  vdd   vdd  sg13_lv_pmos w=2u   l=0.13u       $ NAND qb = !(outp & q), as xsr_p1
xsr_p4 qb    q     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u       $ as xsr_p2
xsr_n3 qb    outp  sr_qb vss  sg13_lv_nmos w=1u   l=0.13u       $ series pair of the NAND
xsr_n4 sr_qb q     vss   vss  sg13_lv_nmos w=1u   l=0.13u       $ as xsr_n3

* ---- estimated wire loads ------------------------------------------------
xw_tail tail  vss cparasitic c=2f
xw_xp   xp    vss cparasitic c=1f
xw_xn   xn    vss cparasitic c=1f
xw_outp outp  vss cparasitic c=2f
xw_outn outn  vss cparasitic c=2f
xw_q    q     vss cparasitic c=2f
xw_qb   qb    vss cparasitic c=2f
xw_clk  clk   vss cparasitic c=2f
xw_inp  inp   vss cparasitic c=2f
xw_inn  inn   vss cparasitic c=2f

.ends comparator
