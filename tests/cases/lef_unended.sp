* -----------------------------------------------------------------------------
* lef_unended.sp  Toy macro cut off before its .ends
* -----------------------------------------------------------------------------

.subckt toy a0 q0 vdd vss
xn  q0 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u
