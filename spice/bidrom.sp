* -----------------------------------------------------------------------------
* bidrom.sp  Bidrom macro top level with estimated route loads
* -----------------------------------------------------------------------------

.subckt bidrom en a0 a1 a2 a3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vss

* Blocks
xheader  en vdd vddv vss header
xdecoder a0 a1 a2 a3 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ vdd vddv vss decoder
xdriver  sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vddv vss wl_driver
xarray   wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ vdd vddv vss array
xout     en vddv bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ pg vdd vss out_buffer

* Estimated wire loads
* The drawn array carries its own word-line poly and bit-line metal, so only
* the routes outside it are estimated here, at about 0.2 fF/um of Metal1 or
* Metal2.

* Address inputs, 50 um across the decoder
xwire_a0     a0       vss cparasitic c=10f
xwire_a1     a1       vss cparasitic c=10f
xwire_a2     a2       vss cparasitic c=10f
xwire_a3     a3       vss cparasitic c=10f

* Decoder to drivers, 10 um
xwire_sel0   sel_n0   vss cparasitic c=2f
xwire_sel1   sel_n1   vss cparasitic c=2f
xwire_sel2   sel_n2   vss cparasitic c=2f
xwire_sel3   sel_n3   vss cparasitic c=2f
xwire_sel4   sel_n4   vss cparasitic c=2f
xwire_sel5   sel_n5   vss cparasitic c=2f
xwire_sel6   sel_n6   vss cparasitic c=2f
xwire_sel7   sel_n7   vss cparasitic c=2f
xwire_sel8   sel_n8   vss cparasitic c=2f
xwire_sel9   sel_n9   vss cparasitic c=2f
xwire_sel10  sel_n10  vss cparasitic c=2f
xwire_sel11  sel_n11  vss cparasitic c=2f
xwire_sel12  sel_n12  vss cparasitic c=2f
xwire_sel13  sel_n13  vss cparasitic c=2f
xwire_sel14  sel_n14  vss cparasitic c=2f
xwire_sel15  sel_n15  vss cparasitic c=2f

* Drivers to the array's word-line contacts, 5 um
xwire_wl0    wl0      vss cparasitic c=1f
xwire_wl1    wl1      vss cparasitic c=1f
xwire_wl2    wl2      vss cparasitic c=1f
xwire_wl3    wl3      vss cparasitic c=1f
xwire_wl4    wl4      vss cparasitic c=1f
xwire_wl5    wl5      vss cparasitic c=1f
xwire_wl6    wl6      vss cparasitic c=1f
xwire_wl7    wl7      vss cparasitic c=1f
xwire_wl8    wl8      vss cparasitic c=1f
xwire_wl9    wl9      vss cparasitic c=1f
xwire_wl10   wl10     vss cparasitic c=1f
xwire_wl11   wl11     vss cparasitic c=1f
xwire_wl12   wl12     vss cparasitic c=1f
xwire_wl13   wl13     vss cparasitic c=1f
xwire_wl14   wl14     vss cparasitic c=1f
xwire_wl15   wl15     vss cparasitic c=1f

* Array top to the output slices, 15 um
xwire_bl0    bl0      vss cparasitic c=3f
xwire_bl1    bl1      vss cparasitic c=3f
xwire_bl2    bl2      vss cparasitic c=3f
xwire_bl3    bl3      vss cparasitic c=3f
xwire_bl4    bl4      vss cparasitic c=3f
xwire_bl5    bl5      vss cparasitic c=3f
xwire_bl6    bl6      vss cparasitic c=3f
xwire_bl7    bl7      vss cparasitic c=3f
xwire_bl8    bl8      vss cparasitic c=3f
xwire_bl9    bl9      vss cparasitic c=3f
xwire_bl10   bl10     vss cparasitic c=3f
xwire_bl11   bl11     vss cparasitic c=3f
xwire_bl12   bl12     vss cparasitic c=3f
xwire_bl13   bl13     vss cparasitic c=3f
xwire_bl14   bl14     vss cparasitic c=3f
xwire_bl15   bl15     vss cparasitic c=3f
xwire_pg     pg       vss cparasitic c=15f     ; along 16 output slices, 75 um
xwire_vddv   vddv     vss cparasitic c=40f     ; virtual supply mesh over the core, 200 um

.ends bidrom
