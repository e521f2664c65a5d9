* -----------------------------------------------------------------------------
* lef_no_gate.sp  Toy macro whose input reaches only a drain
* -----------------------------------------------------------------------------

.subckt toy a0 q0 vdd vss
xn  a0 q0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xp  q0 vss vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends toy
