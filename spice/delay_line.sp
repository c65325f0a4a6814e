* ==========================================================================
* delay_line.sp  Pin-selected clock delay, five binary sections
* ==========================================================================

.subckt delay_line in out s0 s1 s2 s3 s4 vdd vss

* ---- section 0, 1 unit ---------------------------------------------------
* The caps were fitted at typ for a 0.34 ns step where each section enters.
xa0_n m0   in   vss vss sg13_lv_nmos w=0.3u l=0.5u          $ long channel: smaller corner spread of the step
xa0_p m0   in   vdd vdd sg13_lv_pmos w=1.2u l=0.5u          $ four times the NMOS, equal rise and fall delay
xc0   m0   vss  cap_cmim w=1.37u l=1.37u           $ fitted for the step, typ
xb0_n d0   m0   vss vss sg13_lv_nmos w=2u   l=0.13u ng=2     $ strong output, makes the step independent of the sections behind
xb0_p d0   m0   vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2     $ twice the NMOS
xi0_n  sb0  s0   vss vss sg13_lv_nmos w=0.3u l=0.13u          $ static select, minimum size
xi0_p  sb0  s0   vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ static select
xs0_n  n1    s0   d0  vss sg13_lv_nmos w=1u   l=0.13u          $ select gate, wider would load the bypass ladder
xs0_p  n1    sb0  d0  vdd sg13_lv_pmos w=2u   l=0.13u          $ twice the NMOS
xy0_n  n1    sb0  in   vss sg13_lv_nmos w=1u   l=0.13u          $ bypass gate, as xs0_n
xy0_p  n1    s0   in   vdd sg13_lv_pmos w=2u   l=0.13u          $ as xs0_p

* ---- section 1, 2 units --------------------------------------------------
xa1_n m1   n1   vss vss sg13_lv_nmos w=0.3u l=0.5u          $ as xa0_n
xa1_p m1   n1   vdd vdd sg13_lv_pmos w=1.2u l=0.5u          $ as xa0_p
xc1   m1   vss  cap_cmim w=5.22u l=5.22u           $ fitted for the step, typ
xb1_n d1   m1   vss vss sg13_lv_nmos w=2u   l=0.13u ng=2     $ as xb0_n
xb1_p d1   m1   vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2     $ as xb0_p
xi1_n  sb1  s1   vss vss sg13_lv_nmos w=0.3u l=0.13u          $ as xi0_n
xi1_p  sb1  s1   vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ as xi0_p
xs1_n  n2    s1   d1  vss sg13_lv_nmos w=1u   l=0.13u          $ as xs0_n
xs1_p  n2    sb1  d1  vdd sg13_lv_pmos w=2u   l=0.13u          $ as xs0_p
xy1_n  n2    sb1  n1   vss sg13_lv_nmos w=1u   l=0.13u          $ as xy0_n
xy1_p  n2    s1   n1   vdd sg13_lv_pmos w=2u   l=0.13u          $ as xy0_p

* ---- section 2, 4 units --------------------------------------------------
xa2_n m2   n2   vss vss sg13_lv_nmos w=0.3u l=0.5u          $ as xa0_n
xa2_p m2   n2   vdd vdd sg13_lv_pmos w=1.2u l=0.5u          $ as xa0_p
xc2   m2   vss  cap_cmim w=8.35u l=8.35u           $ fitted for the step, typ
xb2_n d2   m2   vss vss sg13_lv_nmos w=2u   l=0.13u ng=2     $ as xb0_n
xb2_p d2   m2   vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2     $ as xb0_p
xi2_n  sb2  s2   vss vss sg13_lv_nmos w=0.3u l=0.13u          $ as xi0_n
xi2_p  sb2  s2   vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ as xi0_p
xs2_n  n3    s2   d2  vss sg13_lv_nmos w=1u   l=0.13u          $ as xs0_n
xs2_p  n3    sb2  d2  vdd sg13_lv_pmos w=2u   l=0.13u          $ as xs0_p
xy2_n  n3    sb2  n2   vss sg13_lv_nmos w=1u   l=0.13u          $ as xy0_n
xy2_p  n3    s2   n2   vdd sg13_lv_pmos w=2u   l=0.13u          $ as xy0_p

* ---- section 3, 8 units --------------------------------------------------
* Two pairs share the larger weights, to keep the edge on the cap node
* shorter than a few nanoseconds.
xa3a_n m3a  n3   vss vss sg13_lv_nmos w=0.3u l=0.5u          $ as xa0_n
xa3a_p m3a  n3   vdd vdd sg13_lv_pmos w=1.2u l=0.5u          $ as xa0_p
xc3a   m3a  vss  cap_cmim w=8.37u l=8.37u           $ fitted for the step, typ
xb3a_n e3   m3a  vss vss sg13_lv_nmos w=2u   l=0.13u ng=2     $ as xb0_n
xb3a_p e3   m3a  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2     $ as xb0_p
xa3b_n m3b  e3   vss vss sg13_lv_nmos w=0.3u l=0.5u          $ as xa0_n
xa3b_p m3b  e3   vdd vdd sg13_lv_pmos w=1.2u l=0.5u          $ as xa0_p
xc3b   m3b  vss  cap_cmim w=8.37u l=8.37u           $ as xc3a
xb3b_n d3   m3b  vss vss sg13_lv_nmos w=2u   l=0.13u ng=2     $ as xb0_n
xb3b_p d3   m3b  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2     $ as xb0_p
xi3_n  sb3  s3   vss vss sg13_lv_nmos w=0.3u l=0.13u          $ as xi0_n
xi3_p  sb3  s3   vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ as xi0_p
xs3_n  n4    s3   d3  vss sg13_lv_nmos w=1u   l=0.13u          $ as xs0_n
xs3_p  n4    sb3  d3  vdd sg13_lv_pmos w=2u   l=0.13u          $ as xs0_p
xy3_n  n4    sb3  n3   vss sg13_lv_nmos w=1u   l=0.13u          $ as xy0_n
xy3_p  n4    s3   n3   vdd sg13_lv_pmos w=2u   l=0.13u          $ as xy0_p

* ---- section 4, 16 units -------------------------------------------------
* Four pairs of four units. With two pairs the cap nodes stayed short of
* the rails within half a period at ss, 1.08 V, 100 C, and clk0 pulses
* were lost.
xa4a_n m4a  n4   vss vss sg13_lv_nmos w=0.3u l=0.5u          $ as xa0_n
xa4a_p m4a  n4   vdd vdd sg13_lv_pmos w=1.2u l=0.5u          $ as xa0_p
xc4a   m4a  vss  cap_cmim w=8.35u l=8.35u           $ fitted for the step, typ
xb4a_n e4a  m4a  vss vss sg13_lv_nmos w=2u   l=0.13u ng=2     $ as xb0_n
xb4a_p e4a  m4a  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2     $ as xb0_p
xa4b_n m4b  e4a  vss vss sg13_lv_nmos w=0.3u l=0.5u          $ as xa0_n
xa4b_p m4b  e4a  vdd vdd sg13_lv_pmos w=1.2u l=0.5u          $ as xa0_p
xc4b   m4b  vss  cap_cmim w=8.35u l=8.35u           $ as xc4a
xb4b_n e4b  m4b  vss vss sg13_lv_nmos w=2u   l=0.13u ng=2     $ as xb0_n
xb4b_p e4b  m4b  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2     $ as xb0_p
xa4c_n m4c  e4b  vss vss sg13_lv_nmos w=0.3u l=0.5u          $ as xa0_n
xa4c_p m4c  e4b  vdd vdd sg13_lv_pmos w=1.2u l=0.5u          $ as xa0_p
xc4c   m4c  vss  cap_cmim w=8.35u l=8.35u           $ as xc4a
xb4c_n e4c  m4c  vss vss sg13_lv_nmos w=2u   l=0.13u ng=2     $ as xb0_n
xb4c_p e4c  m4c  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2     $ as xb0_p
xa4d_n m4d  e4c  vss vss sg13_lv_nmos w=0.3u l=0.5u          $ as xa0_n
xa4d_p m4d  e4c  vdd vdd sg13_lv_pmos w=1.2u l=0.5u          $ as xa0_p
xc4d   m4d  vss  cap_cmim w=8.35u l=8.35u           $ as xc4a
xb4d_n d4   m4d  vss vss sg13_lv_nmos w=2u   l=0.13u ng=2     $ as xb0_n
xb4d_p d4   m4d  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2     $ as xb0_p
xi4_n  sb4  s4   vss vss sg13_lv_nmos w=0.3u l=0.13u          $ as xi0_n
xi4_p  sb4  s4   vdd vdd sg13_lv_pmos w=0.6u l=0.13u          $ as xi0_p
xs4_n  out   s4   d4  vss sg13_lv_nmos w=1u   l=0.13u          $ as xs0_n
xs4_p  out   sb4  d4  vdd sg13_lv_pmos w=2u   l=0.13u          $ as xs0_p
xy4_n  out   sb4  n4   vss sg13_lv_nmos w=1u   l=0.13u          $ as xy0_n
xy4_p  out   s4   n4   vdd sg13_lv_pmos w=2u   l=0.13u          $ as xy0_p

* ---- estimated wire loads ------------------------------------------------
xw_n1   n1   vss cparasitic c=2f
xw_n2   n2   vss cparasitic c=2f
xw_n3   n3   vss cparasitic c=2f
xw_n4   n4   vss cparasitic c=2f
xw_out  out  vss cparasitic c=2f
xw_m0   m0   vss cparasitic c=1f
xw_m1   m1   vss cparasitic c=1f
xw_m2   m2   vss cparasitic c=1f
xw_m3a  m3a  vss cparasitic c=1f
xw_m3b  m3b  vss cparasitic c=1f
xw_m4a  m4a  vss cparasitic c=1f
xw_m4b  m4b  vss cparasitic c=1f
xw_m4c  m4c  vss cparasitic c=1f
xw_m4d  m4d  vss cparasitic c=1f
xw_d0   d0   vss cparasitic c=1f
xw_d1   d1   vss cparasitic c=1f
xw_d2   d2   vss cparasitic c=1f
xw_e3   e3   vss cparasitic c=1f
xw_d3   d3   vss cparasitic c=1f
xw_e4a  e4a  vss cparasitic c=1f
xw_e4b  e4b  vss cparasitic c=1f
xw_e4c  e4c  vss cparasitic c=1f
xw_d4   d4   vss cparasitic c=1f
xw_sb0  sb0  vss cparasitic c=1f
xw_sb1  sb1  vss cparasitic c=1f
xw_sb2  sb2  vss cparasitic c=1f
xw_sb3  sb3  vss cparasitic c=1f
xw_sb4  sb4  vss cparasitic c=1f

.ends delay_line
