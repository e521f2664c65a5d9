* -----------------------------------------------------------------------------
* wl_driver.sp  Word-line drivers, two inverters a row
* -----------------------------------------------------------------------------

* Each line carries the gates of 16 stack NMOS (0.7u/0.25u) and 16 pull-up
* PMOS (0.6u/0.13u), one of each in every column, plus its poly and route.
* The wl fall is the select edge and is kept faster than the rise, so the new
* line falls before the old one rises. Every PMOS has its n-well on vdd.

* ---- Driver row --------------------------------------------------------------
* The row was 0.2u/1.5u and 3.5u/2.5u for 100 fF of wire a line. On the real
* load both stages are about three times smaller, and the weaker last pull-up
* keeps the skew. The drawn row puts every gate on one horizontal poly line
* at the 0.63 um row pitch, and a 1.14 um tall 0.15u/0.40u device blocked the
* next rows' lines, so the first-stage NMOS became 0.30u/0.13u and the last
* pull-up took the slow deselect instead. xn_second is halved, because the
* select edge had six times its budget to spare. On the whole macro's
* extraction the overlap fell to 0.16 ns at ss on the step from word 1 to
* word 14 with the last pull-up at 0.16u, so it is 0.22u long. The second
* drawing's gated predecoders select more slowly, and the overlap fell to
* 0.07 ns at ss on the step from word 0 to word 15 with that pull-up 0.40u
* wide, so it is 0.30u wide, the narrowest that takes a contact.
.subckt wl_driver_row sel_n wl pg vdd vddv vss
xn_first   select  sel_n   vss   vss  sg13_lv_nmos  w=0.30u  l=0.13u  ; no dogbone, skew_ns 0.356 at ff, benches/wl_driver_block.sp
xp_first   select  sel_n   vddv  vdd  sg13_lv_pmos  w=0.50u  l=0.13u  ; fall_ns 1.50 at ss, benches/wl_driver_block.sp
xn_second  wl      select  vss   vss  sg13_lv_nmos  w=0.75u  l=0.13u  ; fall_ns 1.50 at ss, benches/wl_driver_block.sp
xp_second  wl      select  vddv  vdd  sg13_lv_pmos  w=0.30u  l=0.22u  ; slow rise, overlap_ns 0.651 at ff, extracted, benches/decoder.sp

* Hold
* While pg is low both PMOS below are on and every line follows vddv. The
* decoder's select pull-ups are long and lag vddv on a wake, so without the
* release device the first stage turned on, pulled the line down against the
* hold, and the 0 outputs pulsed to the full vdd at tt. The hold sets the
* margin where the PMOS are weak: on the extracted macro the largest 0 output
* was 0.167 of vdd at 0.4u and 0.001 at 0.8u at fs, 0 C, and 0.55 at 0.8u
* and 0.012 at 1.2u at fs, 0.7 V, 85 C.
xp_release sel_n   pg      vddv  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ; zero_level_ratio 1.02 without it at tt, schematic, benches/wake.sp
xp_hold    wl      pg      vddv  vdd  sg13_lv_pmos  w=1.20u  l=0.13u  ; zero_level_ratio 0.012 at fs, 0.7 V, 85 C, extracted, benches/wake.sp
.ends wl_driver_row

* ---- Word-line drivers -------------------------------------------------------
.subckt wl_driver
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7
+ sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pg vdd vddv vss

xrow0   sel_n0   wl0   pg vdd vddv vss wl_driver_row
xrow1   sel_n1   wl1   pg vdd vddv vss wl_driver_row
xrow2   sel_n2   wl2   pg vdd vddv vss wl_driver_row
xrow3   sel_n3   wl3   pg vdd vddv vss wl_driver_row
xrow4   sel_n4   wl4   pg vdd vddv vss wl_driver_row
xrow5   sel_n5   wl5   pg vdd vddv vss wl_driver_row
xrow6   sel_n6   wl6   pg vdd vddv vss wl_driver_row
xrow7   sel_n7   wl7   pg vdd vddv vss wl_driver_row
xrow8   sel_n8   wl8   pg vdd vddv vss wl_driver_row
xrow9   sel_n9   wl9   pg vdd vddv vss wl_driver_row
xrow10  sel_n10  wl10  pg vdd vddv vss wl_driver_row
xrow11  sel_n11  wl11  pg vdd vddv vss wl_driver_row
xrow12  sel_n12  wl12  pg vdd vddv vss wl_driver_row
xrow13  sel_n13  wl13  pg vdd vddv vss wl_driver_row
xrow14  sel_n14  wl14  pg vdd vddv vss wl_driver_row
xrow15  sel_n15  wl15  pg vdd vddv vss wl_driver_row

.ends wl_driver
