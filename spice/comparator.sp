* ==========================================================================
* comparator.sp  StrongARM comparator with NOR set-reset latch
* ==========================================================================

.subckt comparator inp inn clk q qb vdd vss

* ---- clocked tail --------------------------------------------------------
xtail  tail  clk   vss   vss  sg13_lv_nmos w=16u  l=0.13u ng=8  $ wider tail gave no gain at ss, narrower slowed the decision

* ---- input pair ----------------------------------------------------------
* Drawn as separate instances so that each carries its own mismatch.
xin_p  xp    inp   tail  vss  sg13_lv_nmos w=16u  l=0.13u ng=8  $ 10 mV resolves in 0.50 ns at ss, 1.08 V, 0 C (limit 0.6)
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

* ---- output buffers ------------------------------------------------------
* Equal inverters load outp and outn alike whatever the latch holds. The
* NAND latch that took them directly left a memory of the last decision.
xbuf_pp setp  outn  vdd   vdd  sg13_lv_pmos w=2u   l=0.13u       $ rising edge carries the decision
xbuf_pn setp  outn  vss   vss  sg13_lv_nmos w=0.5u l=0.13u       $ falls in reset only
xbuf_np setn  outp  vdd   vdd  sg13_lv_pmos w=2u   l=0.13u       $ as xbuf_pp
xbuf_nn setn  outp  vss   vss  sg13_lv_nmos w=0.5u l=0.13u       $ as xbuf_pn

* ---- set-reset latch -----------------------------------------------------
* setp rises when inp > inn, so it pulls qb low and q rises.
xsr_p1 sr_q  setn  vdd   vdd  sg13_lv_pmos w=4u   l=0.13u       $ NOR q = !(setn | qb), series pair sized for the rise of q
xsr_p2 q     qb    sr_q  vdd  sg13_lv_pmos w=4u   l=0.13u       $ as xsr_p1, next to q so it starts at full drive
xsr_n1 q     setn  vss   vss  sg13_lv_nmos w=1u   l=0.13u       $ pulls q low on the decision
xsr_n2 q     qb    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       $ holding device only
xsr_p3 sr_qb setp  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       $ NOR qb = !(setp | q), small because only q is timed
xsr_p4 qb    q     sr_qb vdd  sg13_lv_pmos w=1u   l=0.13u       $ as xsr_p3, light load on q
xsr_n3 qb    setp  vss   vss  sg13_lv_nmos w=3u   l=0.13u       $ first step of the rise of q, 0.50 ns at ss for 10 mV
xsr_n4 qb    q     vss   vss  sg13_lv_nmos w=0.5u l=0.13u       $ as xsr_n2

* ---- estimated wire loads ------------------------------------------------
xw_tail tail  vss cparasitic c=2f
xw_xp   xp    vss cparasitic c=1f
xw_xn   xn    vss cparasitic c=1f
xw_outp outp  vss cparasitic c=2f
xw_outn outn  vss cparasitic c=2f
xw_q    q     vss cparasitic c=2f
xw_qb   qb    vss cparasitic c=2f
xw_setp setp  vss cparasitic c=1f
xw_setn setn  vss cparasitic c=1f
xw_clk  clk   vss cparasitic c=2f
xw_inp  inp   vss cparasitic c=2f
xw_inn  inn   vss cparasitic c=2f

.ends comparator
