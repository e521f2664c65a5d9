* -----------------------------------------------------------------------------
* lef_toy.sp  Toy macro with known antenna areas
* -----------------------------------------------------------------------------
* a0 gates: 0.30u x 0.13u + 0.50u x 0.13u + 2 x 1u x 0.5u = 1.104 um2
* q0 drains: ad=0.2p + 1u x 0.34u from the kit's default = 0.54 um2

.subckt toy a0 q0 vdd vss
xinvert  middle a0  vdd vss toy_inverter
xdrive   q0 middle  vdd vss lef_driver
xload    vss a0 vss vss sg13_lv_nmos w=1u l=0.5u m=2
.ends toy

.subckt toy_inverter y a vdd vss
xn  y a vss vss sg13_lv_nmos w=0.30u l=0.13u  ; comment with w=9u
xp  y a vdd vdd sg13_lv_pmos w=0.50u
+ l=0.13u
.ends toy_inverter
