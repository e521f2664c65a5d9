* -----------------------------------------------------------------------------
* lef_driver.sp  Output stage of the toy macro, read from its own file
* -----------------------------------------------------------------------------

.subckt lef_driver y a vdd vss
xn  y a vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.2p
xp  y a vdd vdd sg13_lv_pmos w=1u l=0.2u
.ends lef_driver
