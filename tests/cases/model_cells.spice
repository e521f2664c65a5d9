* two devices, one card continued
.subckt inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xp y a vdd vdd sg13_lv_pmos
+ w=0.5u l=0.35u
.ends inverter
