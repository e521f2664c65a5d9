* -----------------------------------------------------------------------------
* lef_garbled.sp  Toy macro whose width cannot be read
* -----------------------------------------------------------------------------

.subckt toy a0 q0 vdd vss
xn  q0 a0 vss vss sg13_lv_nmos w=0.3q5 l=0.13u
xp  q0 a0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends toy
