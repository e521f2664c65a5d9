* Bidrom decoder block bench
* -----------------------------------------------------------------------------
* decoder_block.sp  Decoder alone, loaded by the word-line drivers
* -----------------------------------------------------------------------------

.include ../spice/header.sp
.include ../spice/decoder.sp
.include ../spice/wl_driver.sp
.include ../spice/array.sp

.param power_up=50n stop_time=620n

* ---- Supplies ----------------------------------------------------------------
* Both supplies ramp from 0 V with en low, as in the read bench.
vsupply vdd        0   pwl(0 0 {power_up} {vdd})
vbench  vdd_bench  0   pwl(0 0 {power_up} {vdd})

* ---- Pin drivers on the bench supply ------------------------------------------
xdrive_en en source_en vdd_bench 0 sg13g2_buf_1
xdrive_a0 a0 source_a0 vdd_bench 0 sg13g2_buf_1
xdrive_a1 a1 source_a1 vdd_bench 0 sg13g2_buf_1
xdrive_a2 a2 source_a2 vdd_bench 0 sg13g2_buf_1
xdrive_a3 a3 source_a3 vdd_bench 0 sg13g2_buf_1

* ---- Virtual supply ------------------------------------------------------------
xheader en vdd vddv 0 header

* ---- Decoder, drivers and word lines -------------------------------------------
* pg tied to vdd, as during reads
xdecoder a0 a1 a2 a3
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ vdd vdd vddv 0 decoder

* pg tied to vdd, as during reads
xdriver
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vdd vddv 0 wl_driver

xarray
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ vdd vddv 0 array

* ---- Stimulus ------------------------------------------------------------------
* en rises at 100 ns, and the address leaves word 0 at 300 ns, once vddv is up
* at every corner. Steps every 40 ns:
*   1  0 -> 1    single bit, low group     5  0 -> 15   complement
*   2  1 -> 0                              6  15 -> 0
*   3  0 -> 4    single bit, high group    7  0 -> 5    both groups
*   4  4 -> 0                              8  5 -> 0
vsource_en source_en 0 pwl(0 0 100n 0 101n {vdd})
vsource_a0 source_a0 0 pwl(0 0 300n 0 301n {vdd} 340n {vdd} 341n 0
+ 460n 0 461n {vdd} 500n {vdd} 501n 0 540n 0 541n {vdd} 580n {vdd} 581n 0)
vsource_a1 source_a1 0 pwl(0 0 460n 0 461n {vdd} 500n {vdd} 501n 0)
vsource_a2 source_a2 0 pwl(0 0 380n 0 381n {vdd} 420n {vdd} 421n 0
+ 460n 0 461n {vdd} 500n {vdd} 501n 0 540n 0 541n {vdd} 580n {vdd} 581n 0)
vsource_a3 source_a3 0 pwl(0 0 460n 0 461n {vdd} 500n {vdd} 501n 0)

* Idle stretches take up to 2 ns steps. At 5 ns the ss supply ramp stalled
* in the en buffer (timestep too small at 35 ns).
.tran 1n {stop_time} 0 2n

* ---- Select and deselect times -------------------------------------------------
* Each step is timed from its lowest changed address bit at vdd/2 to the new
* sel_n falling, and the old one rising, through vddv/2.
.meas tran select1    trig v(a0) val={vdd/2} cross=1 td=300n targ par('2*v(sel_n1)-v(vddv)') val=0 fall=1 td=300n
.meas tran deselect1  trig v(a0) val={vdd/2} cross=1 td=300n targ par('2*v(sel_n0)-v(vddv)') val=0 rise=1 td=300n
.meas tran select2    trig v(a0) val={vdd/2} cross=1 td=340n targ par('2*v(sel_n0)-v(vddv)') val=0 fall=1 td=340n
.meas tran deselect2  trig v(a0) val={vdd/2} cross=1 td=340n targ par('2*v(sel_n1)-v(vddv)') val=0 rise=1 td=340n
.meas tran select3    trig v(a2) val={vdd/2} cross=1 td=380n targ par('2*v(sel_n4)-v(vddv)') val=0 fall=1 td=380n
.meas tran deselect3  trig v(a2) val={vdd/2} cross=1 td=380n targ par('2*v(sel_n0)-v(vddv)') val=0 rise=1 td=380n
.meas tran select4    trig v(a2) val={vdd/2} cross=1 td=420n targ par('2*v(sel_n0)-v(vddv)') val=0 fall=1 td=420n
.meas tran deselect4  trig v(a2) val={vdd/2} cross=1 td=420n targ par('2*v(sel_n4)-v(vddv)') val=0 rise=1 td=420n
.meas tran select5    trig v(a0) val={vdd/2} cross=1 td=460n targ par('2*v(sel_n15)-v(vddv)') val=0 fall=1 td=460n
.meas tran deselect5  trig v(a0) val={vdd/2} cross=1 td=460n targ par('2*v(sel_n0)-v(vddv)') val=0 rise=1 td=460n
.meas tran select6    trig v(a0) val={vdd/2} cross=1 td=500n targ par('2*v(sel_n0)-v(vddv)') val=0 fall=1 td=500n
.meas tran deselect6  trig v(a0) val={vdd/2} cross=1 td=500n targ par('2*v(sel_n15)-v(vddv)') val=0 rise=1 td=500n
.meas tran select7    trig v(a0) val={vdd/2} cross=1 td=540n targ par('2*v(sel_n5)-v(vddv)') val=0 fall=1 td=540n
.meas tran deselect7  trig v(a0) val={vdd/2} cross=1 td=540n targ par('2*v(sel_n0)-v(vddv)') val=0 rise=1 td=540n
.meas tran select8    trig v(a0) val={vdd/2} cross=1 td=580n targ par('2*v(sel_n0)-v(vddv)') val=0 fall=1 td=580n
.meas tran deselect8  trig v(a0) val={vdd/2} cross=1 td=580n targ par('2*v(sel_n5)-v(vddv)') val=0 rise=1 td=580n

.meas tran select_ns param='1e9*max(max(max(select1, select2), max(select3, select4)),
+ max(max(select5, select6), max(select7, select8)))'
.meas tran deselect_ns param='1e9*max(max(max(deselect1, deselect2), max(deselect3, deselect4)),
+ max(max(deselect5, deselect6), max(deselect7, deselect8)))'

* Lowest vddv over the steps, over vdd
.meas tran vddv_low min v(vddv) from=300n to={stop_time}
.meas tran vddv_ratio param='vddv_low/vdd'

.control
set num_threads=1
save v(a0) v(a2) v(vddv) v(sel_n0) v(sel_n1) v(sel_n4) v(sel_n5) v(sel_n15)
.endc

.end
