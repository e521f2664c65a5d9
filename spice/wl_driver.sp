* -----------------------------------------------------------------------------
* wl_driver.sp  Word-line drivers, two inverters a row
* -----------------------------------------------------------------------------

* Sized for 196 fF a line at tt: 100 fF of wire and 16 cells with
* 2.0u/0.30u NMOS and 0.30u/0.13u PMOS gates. The wl fall is the select edge
* and is kept faster than the rise. Every PMOS has its n-well on vdd.

* ---- Driver row --------------------------------------------------------------
.subckt wl_driver_row sel_n wl vdd vddv vss
xn_first   select  sel_n   vss   vss  sg13_lv_nmos  w=0.20u  l=0.13u  ; deselect, select down 2.4 ns after sel_n at ss (row_ss)
xp_first   select  sel_n   vddv  vdd  sg13_lv_pmos  w=1.50u  l=0.13u  ; select up 0.6 ns after sel_n at ss (row_ss)
xn_second  wl      select  vss   vss  sg13_lv_nmos  w=3.50u  l=0.13u  ; wl down 1.0 ns after select, 1.3 ns fall at ss (row_ss)
xp_second  wl      select  vddv  vdd  sg13_lv_pmos  w=2.50u  l=0.13u  ; wl up 2.9 ns after select, 4.2 ns rise at ss (row_ss)
.ends wl_driver_row

* ---- Word-line drivers -------------------------------------------------------
.subckt wl_driver
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7
+ sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vddv vss

xrow0   sel_n0   wl0   vdd vddv vss wl_driver_row
xrow1   sel_n1   wl1   vdd vddv vss wl_driver_row
xrow2   sel_n2   wl2   vdd vddv vss wl_driver_row
xrow3   sel_n3   wl3   vdd vddv vss wl_driver_row
xrow4   sel_n4   wl4   vdd vddv vss wl_driver_row
xrow5   sel_n5   wl5   vdd vddv vss wl_driver_row
xrow6   sel_n6   wl6   vdd vddv vss wl_driver_row
xrow7   sel_n7   wl7   vdd vddv vss wl_driver_row
xrow8   sel_n8   wl8   vdd vddv vss wl_driver_row
xrow9   sel_n9   wl9   vdd vddv vss wl_driver_row
xrow10  sel_n10  wl10  vdd vddv vss wl_driver_row
xrow11  sel_n11  wl11  vdd vddv vss wl_driver_row
xrow12  sel_n12  wl12  vdd vddv vss wl_driver_row
xrow13  sel_n13  wl13  vdd vddv vss wl_driver_row
xrow14  sel_n14  wl14  vdd vddv vss wl_driver_row
xrow15  sel_n15  wl15  vdd vddv vss wl_driver_row

.ends wl_driver
