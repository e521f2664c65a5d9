* -----------------------------------------------------------------------------
* column_macro.sp  Shared netlist of the column and droop benches
* -----------------------------------------------------------------------------

.include ../spice/header.sp
.include ../spice/decoder.sp
.include ../spice/wl_driver.sp
.include ../spice/array.sp
.include ../spice/out_buffer.sp

* Supplies
* Both supplies rise from 0 V in the first 50 ns with en low, because the
* operating point with en high fails at ss, 0.9 V, 0 C. en rises at 150 ns
* with a 1 ns source edge, as in the read bench. A 5 or 20 ns edge stopped
* the run there with 'timestep too small' inside the en buffer.
* The droop stimulus sets awake=1 after this file, so that the droop bench
* starts from the operating point with both supplies and en already high.
.param power_up=50n
.param awake=0
vsupply vdd        0   pwl(0 {awake*vdd} {power_up} {vdd})
vbench  vdd_bench  0   pwl(0 {awake*vdd} {power_up} {vdd})

* Pin drivers on the bench supply
vsource_en source_en 0 pwl(0 {awake*vdd} 150n {awake*vdd} 151n {vdd})
xdrive_en en source_en vdd_bench 0 sg13g2_buf_1
xdrive_a0 a0 source_a0 vdd_bench 0 sg13g2_buf_1
xdrive_a1 a1 source_a1 vdd_bench 0 sg13g2_buf_1
xdrive_a2 a2 source_a2 vdd_bench 0 sg13g2_buf_1
xdrive_a3 a3 source_a3 vdd_bench 0 sg13g2_buf_1

* Address routes across the decoder
xwire_a0 a0 0 cparasitic c=10f
xwire_a1 a1 0 cparasitic c=10f
xwire_a2 a2 0 cparasitic c=10f
xwire_a3 a3 0 cparasitic c=10f

* Header and virtual supply
xheader    en vdd vddv 0 header
xwire_vddv vddv 0 cparasitic c=40f

* Decoder and word-line drivers
xdecoder a0 a1 a2 a3
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ pg vdd vddv 0 decoder
xwire_sel0   sel_n0   0 cparasitic c=2f
xwire_sel1   sel_n1   0 cparasitic c=2f
xwire_sel2   sel_n2   0 cparasitic c=2f
xwire_sel3   sel_n3   0 cparasitic c=2f
xwire_sel4   sel_n4   0 cparasitic c=2f
xwire_sel5   sel_n5   0 cparasitic c=2f
xwire_sel6   sel_n6   0 cparasitic c=2f
xwire_sel7   sel_n7   0 cparasitic c=2f
xwire_sel8   sel_n8   0 cparasitic c=2f
xwire_sel9   sel_n9   0 cparasitic c=2f
xwire_sel10  sel_n10  0 cparasitic c=2f
xwire_sel11  sel_n11  0 cparasitic c=2f
xwire_sel12  sel_n12  0 cparasitic c=2f
xwire_sel13  sel_n13  0 cparasitic c=2f
xwire_sel14  sel_n14  0 cparasitic c=2f
xwire_sel15  sel_n15  0 cparasitic c=2f
xdriver
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pg vdd vddv 0 wl_driver

* Word-line routes to the array edge
xwire_wl0   wl0   0 cparasitic c=2f
xwire_wl1   wl1   0 cparasitic c=2f
xwire_wl2   wl2   0 cparasitic c=2f
xwire_wl3   wl3   0 cparasitic c=2f
xwire_wl4   wl4   0 cparasitic c=2f
xwire_wl5   wl5   0 cparasitic c=2f
xwire_wl6   wl6   0 cparasitic c=2f
xwire_wl7   wl7   0 cparasitic c=2f
xwire_wl8   wl8   0 cparasitic c=2f
xwire_wl9   wl9   0 cparasitic c=2f
xwire_wl10  wl10  0 cparasitic c=2f
xwire_wl11  wl11  0 cparasitic c=2f
xwire_wl12  wl12  0 cparasitic c=2f
xwire_wl13  wl13  0 cparasitic c=2f
xwire_wl14  wl14  0 cparasitic c=2f
xwire_wl15  wl15  0 cparasitic c=2f

* Array
xarray
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ vdd vddv 0 array

* Bit-line routes to the output buffer
* The array's extraction ends at its edge. The low end of the 2 to 3 fF route
* estimate is taken, because less bit-line charge deepens the droop.
xwire_bl0   bl0   0 cparasitic c=2f
xwire_bl1   bl1   0 cparasitic c=2f
xwire_bl2   bl2   0 cparasitic c=2f
xwire_bl3   bl3   0 cparasitic c=2f
xwire_bl4   bl4   0 cparasitic c=2f
xwire_bl5   bl5   0 cparasitic c=2f
xwire_bl6   bl6   0 cparasitic c=2f
xwire_bl7   bl7   0 cparasitic c=2f
xwire_bl8   bl8   0 cparasitic c=2f
xwire_bl9   bl9   0 cparasitic c=2f
xwire_bl10  bl10  0 cparasitic c=2f
xwire_bl11  bl11  0 cparasitic c=2f
xwire_bl12  bl12  0 cparasitic c=2f
xwire_bl13  bl13  0 cparasitic c=2f
xwire_bl14  bl14  0 cparasitic c=2f
xwire_bl15  bl15  0 cparasitic c=2f

* Output buffer, pg high
xout en vddv
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ pg vdd 0 out_buffer
