* Bidrom decoder bench
* -----------------------------------------------------------------------------
* decoder.sp  Decoder and word-line drivers on the array load
* -----------------------------------------------------------------------------

.include ../spice/header.sp
.include ../spice/decoder.sp
.include ../spice/wl_driver.sp
.include ../spice/array.sp

* The array's extraction will hold the poly and metal of each word line inside
* the array, so only the route from the driver to the array edge is estimated
* here.
.param wl_route=2f

* Supplies
* Both supplies rise from 0 V in the first 50 ns with en low, as in the read
* bench, because the operating point with en high fails at ss, 0.9 V, 0 C.
* en rises from 150 ns and the first address step is at 300 ns. The en
* source takes 20 ns, because with a 5 ns edge the drawn blocks stopped
* with 'timestep too small' inside the en buffer at ss, 0.9 V, 0 C.
.param power_up=50n
vsupply vdd        0   pwl(0 0 {power_up} {vdd})
vbench  vdd_bench  0   pwl(0 0 {power_up} {vdd})

* Pin drivers on the bench supply
vsource_en source_en 0 pwl(0 0 150n 0 170n {vdd})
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

* Decoder
* pg tied to vdd, as during reads
xdecoder a0 a1 a2 a3
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ vdd vdd vddv 0 decoder

* Decoder to drivers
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

* Word-line drivers
* pg tied to vdd, as during reads
xdriver
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vdd vddv 0 wl_driver

* Word-line routes to the array edge
xwire_wl0   wl0   0 cparasitic c={wl_route}
xwire_wl1   wl1   0 cparasitic c={wl_route}
xwire_wl2   wl2   0 cparasitic c={wl_route}
xwire_wl3   wl3   0 cparasitic c={wl_route}
xwire_wl4   wl4   0 cparasitic c={wl_route}
xwire_wl5   wl5   0 cparasitic c={wl_route}
xwire_wl6   wl6   0 cparasitic c={wl_route}
xwire_wl7   wl7   0 cparasitic c={wl_route}
xwire_wl8   wl8   0 cparasitic c={wl_route}
xwire_wl9   wl9   0 cparasitic c={wl_route}
xwire_wl10  wl10  0 cparasitic c={wl_route}
xwire_wl11  wl11  0 cparasitic c={wl_route}
xwire_wl12  wl12  0 cparasitic c={wl_route}
xwire_wl13  wl13  0 cparasitic c={wl_route}
xwire_wl14  wl14  0 cparasitic c={wl_route}
xwire_wl15  wl15  0 cparasitic c={wl_route}

* Array
xarray
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ vdd vddv 0 array

* -----------------------------------------------------------------------------
* Address sequence
* -----------------------------------------------------------------------------
* An Euler circuit from word 0 over every single-bit step and every complement
* step, then word 0 to and from words 5, 6, 10, 7, 11 and 14, which change
* both predecode groups. 92 steps at 40 ns.
.param stop_time=3980n

vsource_a0 source_a0 0 pwl(
+ 0 0  300n 0  301n {vdd}  340n {vdd}  341n 0  620n 0  621n {vdd}
+ 820n {vdd}  821n 0  860n 0  861n {vdd}  1060n {vdd}  1061n 0
+ 1100n 0  1101n {vdd}  1180n {vdd}  1181n 0  1380n 0  1381n {vdd}
+ 1420n {vdd}  1421n 0  1460n 0  1461n {vdd}  1660n {vdd}  1661n 0
+ 1700n 0  1701n {vdd}  1860n {vdd}  1861n 0  1900n 0  1901n {vdd}
+ 1940n {vdd}  1941n 0  1980n 0  1981n {vdd}  2060n {vdd}  2061n 0
+ 2180n 0  2181n {vdd}  2220n {vdd}  2221n 0  2340n 0  2341n {vdd}
+ 2460n {vdd}  2461n 0  2500n 0  2501n {vdd}  2700n {vdd}  2701n 0
+ 2740n 0  2741n {vdd}  2780n {vdd}  2781n 0  2980n 0  2981n {vdd}
+ 3060n {vdd}  3061n 0  3100n 0  3101n {vdd}  3140n {vdd}  3141n 0
+ 3420n 0  3421n {vdd}  3460n {vdd}  3461n 0  3500n 0  3501n {vdd}
+ 3540n {vdd}  3541n 0  3740n 0  3741n {vdd}  3780n {vdd}  3781n 0
+ 3820n 0  3821n {vdd}  3860n {vdd}  3861n 0
+ )
vsource_a1 source_a1 0 pwl(
+ 0 0  380n 0  381n {vdd}  420n {vdd}  421n 0  620n 0  621n {vdd}
+ 740n {vdd}  741n 0  780n 0  781n {vdd}  940n {vdd}  941n 0
+ 1140n 0  1141n {vdd}  1300n {vdd}  1301n 0  1340n 0  1341n {vdd}
+ 1420n {vdd}  1421n 0  1460n 0  1461n {vdd}  1660n {vdd}  1661n 0
+ 1700n 0  1701n {vdd}  1740n {vdd}  1741n 0  1860n 0  1861n {vdd}
+ 1900n {vdd}  1901n 0  2020n 0  2021n {vdd}  2180n {vdd}  2181n 0
+ 2220n 0  2221n {vdd}  2260n {vdd}  2261n 0  2300n 0  2301n {vdd}
+ 2420n {vdd}  2421n 0  2460n 0  2461n {vdd}  2500n {vdd}  2501n 0
+ 2740n 0  2741n {vdd}  2780n {vdd}  2781n 0  3020n 0  3021n {vdd}
+ 3100n {vdd}  3101n 0  3140n 0  3141n {vdd}  3340n {vdd}  3341n 0
+ 3380n 0  3381n {vdd}  3460n {vdd}  3461n 0  3580n 0  3581n {vdd}
+ 3620n {vdd}  3621n 0  3660n 0  3661n {vdd}  3700n {vdd}  3701n 0
+ 3740n 0  3741n {vdd}  3780n {vdd}  3781n 0  3820n 0  3821n {vdd}
+ 3860n {vdd}  3861n 0  3900n 0  3901n {vdd}  3940n {vdd}  3941n 0
+ )
vsource_a2 source_a2 0 pwl(
+ 0 0  460n 0  461n {vdd}  500n {vdd}  501n 0  620n 0  621n {vdd}
+ 700n {vdd}  701n 0  900n 0  901n {vdd}  980n {vdd}  981n 0
+ 1020n 0  1021n {vdd}  1220n {vdd}  1221n 0  1260n 0  1261n {vdd}
+ 1420n {vdd}  1421n 0  1460n 0  1461n {vdd}  1540n {vdd}  1541n 0
+ 1660n 0  1661n {vdd}  1700n {vdd}  1701n 0  1860n 0  1861n {vdd}
+ 1900n {vdd}  1901n 0  2180n 0  2181n {vdd}  2220n {vdd}  2221n 0
+ 2380n 0  2381n {vdd}  2460n {vdd}  2461n 0  2500n 0  2501n {vdd}
+ 2620n {vdd}  2621n 0  2660n 0  2661n {vdd}  2740n {vdd}  2741n 0
+ 2780n 0  2781n {vdd}  2900n {vdd}  2901n 0  2940n 0  2941n {vdd}
+ 3100n {vdd}  3101n 0  3140n 0  3141n {vdd}  3260n {vdd}  3261n 0
+ 3300n 0  3301n {vdd}  3460n {vdd}  3461n 0  3500n 0  3501n {vdd}
+ 3540n {vdd}  3541n 0  3580n 0  3581n {vdd}  3620n {vdd}  3621n 0
+ 3740n 0  3741n {vdd}  3780n {vdd}  3781n 0  3900n 0  3901n {vdd}
+ 3940n {vdd}  3941n 0
+ )
vsource_a3 source_a3 0 pwl(
+ 0 0  540n 0  541n {vdd}  580n {vdd}  581n 0  620n 0  621n {vdd}
+ 660n {vdd}  661n 0  1420n 0  1421n {vdd}  1460n {vdd}  1461n 0
+ 1500n 0  1501n {vdd}  1580n {vdd}  1581n 0  1620n 0  1621n {vdd}
+ 1660n {vdd}  1661n 0  1700n 0  1701n {vdd}  1780n {vdd}  1781n 0
+ 1820n 0  1821n {vdd}  1860n {vdd}  1861n 0  1900n 0  1901n {vdd}
+ 2100n {vdd}  2101n 0  2140n 0  2141n {vdd}  2180n {vdd}  2181n 0
+ 2220n 0  2221n {vdd}  2460n {vdd}  2461n 0  2500n 0  2501n {vdd}
+ 2540n {vdd}  2541n 0  2580n 0  2581n {vdd}  2740n {vdd}  2741n 0
+ 2780n 0  2781n {vdd}  2820n {vdd}  2821n 0  2860n 0  2861n {vdd}
+ 3100n {vdd}  3101n 0  3140n 0  3141n {vdd}  3180n {vdd}  3181n 0
+ 3220n 0  3221n {vdd}  3460n {vdd}  3461n 0  3660n 0  3661n {vdd}
+ 3700n {vdd}  3701n 0  3820n 0  3821n {vdd}  3860n {vdd}  3861n 0
+ 3900n 0  3901n {vdd}  3940n {vdd}  3941n 0
+ )

* The largest step is 0.5 ns: with 1 ns, runs on the drawn blocks stopped
* with 'timestep too small' at fs and at tt, some at an address step with
* en steady, and 0.5 ns passed every one of them.
.tran 1n {stop_time} 0 0.5n

* -----------------------------------------------------------------------------
* Word-line edges
* -----------------------------------------------------------------------------
* Each step is timed from its lowest changed address bit. Overlap is the old
* line's rise less the new line's fall, both at vdd/2, so it is positive when
* the new line falls first.
* step 1, word 0 to word 1
.meas tran select1    trig v(a0) val={vdd/2} cross=1 td=300n targ v(wl1) val={vdd/2} fall=1 td=300n
.meas tran deselect1  trig v(a0) val={vdd/2} cross=1 td=300n targ v(wl0) val={vdd/2} rise=1 td=300n
.meas tran overlap1   trig v(wl1) val={vdd/2} fall=1 td=300n targ v(wl0) val={vdd/2} rise=1 td=300n
* step 2, word 1 to word 0
.meas tran select2    trig v(a0) val={vdd/2} cross=1 td=340n targ v(wl0) val={vdd/2} fall=1 td=340n
.meas tran deselect2  trig v(a0) val={vdd/2} cross=1 td=340n targ v(wl1) val={vdd/2} rise=1 td=340n
.meas tran overlap2   trig v(wl0) val={vdd/2} fall=1 td=340n targ v(wl1) val={vdd/2} rise=1 td=340n
* step 3, word 0 to word 2
.meas tran select3    trig v(a1) val={vdd/2} cross=1 td=380n targ v(wl2) val={vdd/2} fall=1 td=380n
.meas tran deselect3  trig v(a1) val={vdd/2} cross=1 td=380n targ v(wl0) val={vdd/2} rise=1 td=380n
.meas tran overlap3   trig v(wl2) val={vdd/2} fall=1 td=380n targ v(wl0) val={vdd/2} rise=1 td=380n
* step 4, word 2 to word 0
.meas tran select4    trig v(a1) val={vdd/2} cross=1 td=420n targ v(wl0) val={vdd/2} fall=1 td=420n
.meas tran deselect4  trig v(a1) val={vdd/2} cross=1 td=420n targ v(wl2) val={vdd/2} rise=1 td=420n
.meas tran overlap4   trig v(wl0) val={vdd/2} fall=1 td=420n targ v(wl2) val={vdd/2} rise=1 td=420n
* step 5, word 0 to word 4
.meas tran select5    trig v(a2) val={vdd/2} cross=1 td=460n targ v(wl4) val={vdd/2} fall=1 td=460n
.meas tran deselect5  trig v(a2) val={vdd/2} cross=1 td=460n targ v(wl0) val={vdd/2} rise=1 td=460n
.meas tran overlap5   trig v(wl4) val={vdd/2} fall=1 td=460n targ v(wl0) val={vdd/2} rise=1 td=460n
* step 6, word 4 to word 0
.meas tran select6    trig v(a2) val={vdd/2} cross=1 td=500n targ v(wl0) val={vdd/2} fall=1 td=500n
.meas tran deselect6  trig v(a2) val={vdd/2} cross=1 td=500n targ v(wl4) val={vdd/2} rise=1 td=500n
.meas tran overlap6   trig v(wl0) val={vdd/2} fall=1 td=500n targ v(wl4) val={vdd/2} rise=1 td=500n
* step 7, word 0 to word 8
.meas tran select7    trig v(a3) val={vdd/2} cross=1 td=540n targ v(wl8) val={vdd/2} fall=1 td=540n
.meas tran deselect7  trig v(a3) val={vdd/2} cross=1 td=540n targ v(wl0) val={vdd/2} rise=1 td=540n
.meas tran overlap7   trig v(wl8) val={vdd/2} fall=1 td=540n targ v(wl0) val={vdd/2} rise=1 td=540n
* step 8, word 8 to word 0
.meas tran select8    trig v(a3) val={vdd/2} cross=1 td=580n targ v(wl0) val={vdd/2} fall=1 td=580n
.meas tran deselect8  trig v(a3) val={vdd/2} cross=1 td=580n targ v(wl8) val={vdd/2} rise=1 td=580n
.meas tran overlap8   trig v(wl0) val={vdd/2} fall=1 td=580n targ v(wl8) val={vdd/2} rise=1 td=580n
* step 9, word 0 to word 15
.meas tran select9    trig v(a0) val={vdd/2} cross=1 td=620n targ v(wl15) val={vdd/2} fall=1 td=620n
.meas tran deselect9  trig v(a0) val={vdd/2} cross=1 td=620n targ v(wl0) val={vdd/2} rise=1 td=620n
.meas tran overlap9   trig v(wl15) val={vdd/2} fall=1 td=620n targ v(wl0) val={vdd/2} rise=1 td=620n
* step 10, word 15 to word 7
.meas tran select10   trig v(a3) val={vdd/2} cross=1 td=660n targ v(wl7) val={vdd/2} fall=1 td=660n
.meas tran deselect10 trig v(a3) val={vdd/2} cross=1 td=660n targ v(wl15) val={vdd/2} rise=1 td=660n
.meas tran overlap10  trig v(wl7) val={vdd/2} fall=1 td=660n targ v(wl15) val={vdd/2} rise=1 td=660n
* step 11, word 7 to word 3
.meas tran select11   trig v(a2) val={vdd/2} cross=1 td=700n targ v(wl3) val={vdd/2} fall=1 td=700n
.meas tran deselect11 trig v(a2) val={vdd/2} cross=1 td=700n targ v(wl7) val={vdd/2} rise=1 td=700n
.meas tran overlap11  trig v(wl3) val={vdd/2} fall=1 td=700n targ v(wl7) val={vdd/2} rise=1 td=700n
* step 12, word 3 to word 1
.meas tran select12   trig v(a1) val={vdd/2} cross=1 td=740n targ v(wl1) val={vdd/2} fall=1 td=740n
.meas tran deselect12 trig v(a1) val={vdd/2} cross=1 td=740n targ v(wl3) val={vdd/2} rise=1 td=740n
.meas tran overlap12  trig v(wl1) val={vdd/2} fall=1 td=740n targ v(wl3) val={vdd/2} rise=1 td=740n
* step 13, word 1 to word 3
.meas tran select13   trig v(a1) val={vdd/2} cross=1 td=780n targ v(wl3) val={vdd/2} fall=1 td=780n
.meas tran deselect13 trig v(a1) val={vdd/2} cross=1 td=780n targ v(wl1) val={vdd/2} rise=1 td=780n
.meas tran overlap13  trig v(wl3) val={vdd/2} fall=1 td=780n targ v(wl1) val={vdd/2} rise=1 td=780n
* step 14, word 3 to word 2
.meas tran select14   trig v(a0) val={vdd/2} cross=1 td=820n targ v(wl2) val={vdd/2} fall=1 td=820n
.meas tran deselect14 trig v(a0) val={vdd/2} cross=1 td=820n targ v(wl3) val={vdd/2} rise=1 td=820n
.meas tran overlap14  trig v(wl2) val={vdd/2} fall=1 td=820n targ v(wl3) val={vdd/2} rise=1 td=820n
* step 15, word 2 to word 3
.meas tran select15   trig v(a0) val={vdd/2} cross=1 td=860n targ v(wl3) val={vdd/2} fall=1 td=860n
.meas tran deselect15 trig v(a0) val={vdd/2} cross=1 td=860n targ v(wl2) val={vdd/2} rise=1 td=860n
.meas tran overlap15  trig v(wl3) val={vdd/2} fall=1 td=860n targ v(wl2) val={vdd/2} rise=1 td=860n
* step 16, word 3 to word 7
.meas tran select16   trig v(a2) val={vdd/2} cross=1 td=900n targ v(wl7) val={vdd/2} fall=1 td=900n
.meas tran deselect16 trig v(a2) val={vdd/2} cross=1 td=900n targ v(wl3) val={vdd/2} rise=1 td=900n
.meas tran overlap16  trig v(wl7) val={vdd/2} fall=1 td=900n targ v(wl3) val={vdd/2} rise=1 td=900n
* step 17, word 7 to word 5
.meas tran select17   trig v(a1) val={vdd/2} cross=1 td=940n targ v(wl5) val={vdd/2} fall=1 td=940n
.meas tran deselect17 trig v(a1) val={vdd/2} cross=1 td=940n targ v(wl7) val={vdd/2} rise=1 td=940n
.meas tran overlap17  trig v(wl5) val={vdd/2} fall=1 td=940n targ v(wl7) val={vdd/2} rise=1 td=940n
* step 18, word 5 to word 1
.meas tran select18   trig v(a2) val={vdd/2} cross=1 td=980n targ v(wl1) val={vdd/2} fall=1 td=980n
.meas tran deselect18 trig v(a2) val={vdd/2} cross=1 td=980n targ v(wl5) val={vdd/2} rise=1 td=980n
.meas tran overlap18  trig v(wl1) val={vdd/2} fall=1 td=980n targ v(wl5) val={vdd/2} rise=1 td=980n
* step 19, word 1 to word 5
.meas tran select19   trig v(a2) val={vdd/2} cross=1 td=1020n targ v(wl5) val={vdd/2} fall=1 td=1020n
.meas tran deselect19 trig v(a2) val={vdd/2} cross=1 td=1020n targ v(wl1) val={vdd/2} rise=1 td=1020n
.meas tran overlap19  trig v(wl5) val={vdd/2} fall=1 td=1020n targ v(wl1) val={vdd/2} rise=1 td=1020n
* step 20, word 5 to word 4
.meas tran select20   trig v(a0) val={vdd/2} cross=1 td=1060n targ v(wl4) val={vdd/2} fall=1 td=1060n
.meas tran deselect20 trig v(a0) val={vdd/2} cross=1 td=1060n targ v(wl5) val={vdd/2} rise=1 td=1060n
.meas tran overlap20  trig v(wl4) val={vdd/2} fall=1 td=1060n targ v(wl5) val={vdd/2} rise=1 td=1060n
* step 21, word 4 to word 5
.meas tran select21   trig v(a0) val={vdd/2} cross=1 td=1100n targ v(wl5) val={vdd/2} fall=1 td=1100n
.meas tran deselect21 trig v(a0) val={vdd/2} cross=1 td=1100n targ v(wl4) val={vdd/2} rise=1 td=1100n
.meas tran overlap21  trig v(wl5) val={vdd/2} fall=1 td=1100n targ v(wl4) val={vdd/2} rise=1 td=1100n
* step 22, word 5 to word 7
.meas tran select22   trig v(a1) val={vdd/2} cross=1 td=1140n targ v(wl7) val={vdd/2} fall=1 td=1140n
.meas tran deselect22 trig v(a1) val={vdd/2} cross=1 td=1140n targ v(wl5) val={vdd/2} rise=1 td=1140n
.meas tran overlap22  trig v(wl7) val={vdd/2} fall=1 td=1140n targ v(wl5) val={vdd/2} rise=1 td=1140n
* step 23, word 7 to word 6
.meas tran select23   trig v(a0) val={vdd/2} cross=1 td=1180n targ v(wl6) val={vdd/2} fall=1 td=1180n
.meas tran deselect23 trig v(a0) val={vdd/2} cross=1 td=1180n targ v(wl7) val={vdd/2} rise=1 td=1180n
.meas tran overlap23  trig v(wl6) val={vdd/2} fall=1 td=1180n targ v(wl7) val={vdd/2} rise=1 td=1180n
* step 24, word 6 to word 2
.meas tran select24   trig v(a2) val={vdd/2} cross=1 td=1220n targ v(wl2) val={vdd/2} fall=1 td=1220n
.meas tran deselect24 trig v(a2) val={vdd/2} cross=1 td=1220n targ v(wl6) val={vdd/2} rise=1 td=1220n
.meas tran overlap24  trig v(wl2) val={vdd/2} fall=1 td=1220n targ v(wl6) val={vdd/2} rise=1 td=1220n
* step 25, word 2 to word 6
.meas tran select25   trig v(a2) val={vdd/2} cross=1 td=1260n targ v(wl6) val={vdd/2} fall=1 td=1260n
.meas tran deselect25 trig v(a2) val={vdd/2} cross=1 td=1260n targ v(wl2) val={vdd/2} rise=1 td=1260n
.meas tran overlap25  trig v(wl6) val={vdd/2} fall=1 td=1260n targ v(wl2) val={vdd/2} rise=1 td=1260n
* step 26, word 6 to word 4
.meas tran select26   trig v(a1) val={vdd/2} cross=1 td=1300n targ v(wl4) val={vdd/2} fall=1 td=1300n
.meas tran deselect26 trig v(a1) val={vdd/2} cross=1 td=1300n targ v(wl6) val={vdd/2} rise=1 td=1300n
.meas tran overlap26  trig v(wl4) val={vdd/2} fall=1 td=1300n targ v(wl6) val={vdd/2} rise=1 td=1300n
* step 27, word 4 to word 6
.meas tran select27   trig v(a1) val={vdd/2} cross=1 td=1340n targ v(wl6) val={vdd/2} fall=1 td=1340n
.meas tran deselect27 trig v(a1) val={vdd/2} cross=1 td=1340n targ v(wl4) val={vdd/2} rise=1 td=1340n
.meas tran overlap27  trig v(wl6) val={vdd/2} fall=1 td=1340n targ v(wl4) val={vdd/2} rise=1 td=1340n
* step 28, word 6 to word 7
.meas tran select28   trig v(a0) val={vdd/2} cross=1 td=1380n targ v(wl7) val={vdd/2} fall=1 td=1380n
.meas tran deselect28 trig v(a0) val={vdd/2} cross=1 td=1380n targ v(wl6) val={vdd/2} rise=1 td=1380n
.meas tran overlap28  trig v(wl7) val={vdd/2} fall=1 td=1380n targ v(wl6) val={vdd/2} rise=1 td=1380n
* step 29, word 7 to word 8
.meas tran select29   trig v(a0) val={vdd/2} cross=1 td=1420n targ v(wl8) val={vdd/2} fall=1 td=1420n
.meas tran deselect29 trig v(a0) val={vdd/2} cross=1 td=1420n targ v(wl7) val={vdd/2} rise=1 td=1420n
.meas tran overlap29  trig v(wl8) val={vdd/2} fall=1 td=1420n targ v(wl7) val={vdd/2} rise=1 td=1420n
* step 30, word 8 to word 7
.meas tran select30   trig v(a0) val={vdd/2} cross=1 td=1460n targ v(wl7) val={vdd/2} fall=1 td=1460n
.meas tran deselect30 trig v(a0) val={vdd/2} cross=1 td=1460n targ v(wl8) val={vdd/2} rise=1 td=1460n
.meas tran overlap30  trig v(wl7) val={vdd/2} fall=1 td=1460n targ v(wl8) val={vdd/2} rise=1 td=1460n
* step 31, word 7 to word 15
.meas tran select31   trig v(a3) val={vdd/2} cross=1 td=1500n targ v(wl15) val={vdd/2} fall=1 td=1500n
.meas tran deselect31 trig v(a3) val={vdd/2} cross=1 td=1500n targ v(wl7) val={vdd/2} rise=1 td=1500n
.meas tran overlap31  trig v(wl15) val={vdd/2} fall=1 td=1500n targ v(wl7) val={vdd/2} rise=1 td=1500n
* step 32, word 15 to word 11
.meas tran select32   trig v(a2) val={vdd/2} cross=1 td=1540n targ v(wl11) val={vdd/2} fall=1 td=1540n
.meas tran deselect32 trig v(a2) val={vdd/2} cross=1 td=1540n targ v(wl15) val={vdd/2} rise=1 td=1540n
.meas tran overlap32  trig v(wl11) val={vdd/2} fall=1 td=1540n targ v(wl15) val={vdd/2} rise=1 td=1540n
* step 33, word 11 to word 3
.meas tran select33   trig v(a3) val={vdd/2} cross=1 td=1580n targ v(wl3) val={vdd/2} fall=1 td=1580n
.meas tran deselect33 trig v(a3) val={vdd/2} cross=1 td=1580n targ v(wl11) val={vdd/2} rise=1 td=1580n
.meas tran overlap33  trig v(wl3) val={vdd/2} fall=1 td=1580n targ v(wl11) val={vdd/2} rise=1 td=1580n
* step 34, word 3 to word 11
.meas tran select34   trig v(a3) val={vdd/2} cross=1 td=1620n targ v(wl11) val={vdd/2} fall=1 td=1620n
.meas tran deselect34 trig v(a3) val={vdd/2} cross=1 td=1620n targ v(wl3) val={vdd/2} rise=1 td=1620n
.meas tran overlap34  trig v(wl11) val={vdd/2} fall=1 td=1620n targ v(wl3) val={vdd/2} rise=1 td=1620n
* step 35, word 11 to word 4
.meas tran select35   trig v(a0) val={vdd/2} cross=1 td=1660n targ v(wl4) val={vdd/2} fall=1 td=1660n
.meas tran deselect35 trig v(a0) val={vdd/2} cross=1 td=1660n targ v(wl11) val={vdd/2} rise=1 td=1660n
.meas tran overlap35  trig v(wl4) val={vdd/2} fall=1 td=1660n targ v(wl11) val={vdd/2} rise=1 td=1660n
* step 36, word 4 to word 11
.meas tran select36   trig v(a0) val={vdd/2} cross=1 td=1700n targ v(wl11) val={vdd/2} fall=1 td=1700n
.meas tran deselect36 trig v(a0) val={vdd/2} cross=1 td=1700n targ v(wl4) val={vdd/2} rise=1 td=1700n
.meas tran overlap36  trig v(wl11) val={vdd/2} fall=1 td=1700n targ v(wl4) val={vdd/2} rise=1 td=1700n
* step 37, word 11 to word 9
.meas tran select37   trig v(a1) val={vdd/2} cross=1 td=1740n targ v(wl9) val={vdd/2} fall=1 td=1740n
.meas tran deselect37 trig v(a1) val={vdd/2} cross=1 td=1740n targ v(wl11) val={vdd/2} rise=1 td=1740n
.meas tran overlap37  trig v(wl9) val={vdd/2} fall=1 td=1740n targ v(wl11) val={vdd/2} rise=1 td=1740n
* step 38, word 9 to word 1
.meas tran select38   trig v(a3) val={vdd/2} cross=1 td=1780n targ v(wl1) val={vdd/2} fall=1 td=1780n
.meas tran deselect38 trig v(a3) val={vdd/2} cross=1 td=1780n targ v(wl9) val={vdd/2} rise=1 td=1780n
.meas tran overlap38  trig v(wl1) val={vdd/2} fall=1 td=1780n targ v(wl9) val={vdd/2} rise=1 td=1780n
* step 39, word 1 to word 9
.meas tran select39   trig v(a3) val={vdd/2} cross=1 td=1820n targ v(wl9) val={vdd/2} fall=1 td=1820n
.meas tran deselect39 trig v(a3) val={vdd/2} cross=1 td=1820n targ v(wl1) val={vdd/2} rise=1 td=1820n
.meas tran overlap39  trig v(wl9) val={vdd/2} fall=1 td=1820n targ v(wl1) val={vdd/2} rise=1 td=1820n
* step 40, word 9 to word 6
.meas tran select40   trig v(a0) val={vdd/2} cross=1 td=1860n targ v(wl6) val={vdd/2} fall=1 td=1860n
.meas tran deselect40 trig v(a0) val={vdd/2} cross=1 td=1860n targ v(wl9) val={vdd/2} rise=1 td=1860n
.meas tran overlap40  trig v(wl6) val={vdd/2} fall=1 td=1860n targ v(wl9) val={vdd/2} rise=1 td=1860n
* step 41, word 6 to word 9
.meas tran select41   trig v(a0) val={vdd/2} cross=1 td=1900n targ v(wl9) val={vdd/2} fall=1 td=1900n
.meas tran deselect41 trig v(a0) val={vdd/2} cross=1 td=1900n targ v(wl6) val={vdd/2} rise=1 td=1900n
.meas tran overlap41  trig v(wl9) val={vdd/2} fall=1 td=1900n targ v(wl6) val={vdd/2} rise=1 td=1900n
* step 42, word 9 to word 8
.meas tran select42   trig v(a0) val={vdd/2} cross=1 td=1940n targ v(wl8) val={vdd/2} fall=1 td=1940n
.meas tran deselect42 trig v(a0) val={vdd/2} cross=1 td=1940n targ v(wl9) val={vdd/2} rise=1 td=1940n
.meas tran overlap42  trig v(wl8) val={vdd/2} fall=1 td=1940n targ v(wl9) val={vdd/2} rise=1 td=1940n
* step 43, word 8 to word 9
.meas tran select43   trig v(a0) val={vdd/2} cross=1 td=1980n targ v(wl9) val={vdd/2} fall=1 td=1980n
.meas tran deselect43 trig v(a0) val={vdd/2} cross=1 td=1980n targ v(wl8) val={vdd/2} rise=1 td=1980n
.meas tran overlap43  trig v(wl9) val={vdd/2} fall=1 td=1980n targ v(wl8) val={vdd/2} rise=1 td=1980n
* step 44, word 9 to word 11
.meas tran select44   trig v(a1) val={vdd/2} cross=1 td=2020n targ v(wl11) val={vdd/2} fall=1 td=2020n
.meas tran deselect44 trig v(a1) val={vdd/2} cross=1 td=2020n targ v(wl9) val={vdd/2} rise=1 td=2020n
.meas tran overlap44  trig v(wl11) val={vdd/2} fall=1 td=2020n targ v(wl9) val={vdd/2} rise=1 td=2020n
* step 45, word 11 to word 10
.meas tran select45   trig v(a0) val={vdd/2} cross=1 td=2060n targ v(wl10) val={vdd/2} fall=1 td=2060n
.meas tran deselect45 trig v(a0) val={vdd/2} cross=1 td=2060n targ v(wl11) val={vdd/2} rise=1 td=2060n
.meas tran overlap45  trig v(wl10) val={vdd/2} fall=1 td=2060n targ v(wl11) val={vdd/2} rise=1 td=2060n
* step 46, word 10 to word 2
.meas tran select46   trig v(a3) val={vdd/2} cross=1 td=2100n targ v(wl2) val={vdd/2} fall=1 td=2100n
.meas tran deselect46 trig v(a3) val={vdd/2} cross=1 td=2100n targ v(wl10) val={vdd/2} rise=1 td=2100n
.meas tran overlap46  trig v(wl2) val={vdd/2} fall=1 td=2100n targ v(wl10) val={vdd/2} rise=1 td=2100n
* step 47, word 2 to word 10
.meas tran select47   trig v(a3) val={vdd/2} cross=1 td=2140n targ v(wl10) val={vdd/2} fall=1 td=2140n
.meas tran deselect47 trig v(a3) val={vdd/2} cross=1 td=2140n targ v(wl2) val={vdd/2} rise=1 td=2140n
.meas tran overlap47  trig v(wl10) val={vdd/2} fall=1 td=2140n targ v(wl2) val={vdd/2} rise=1 td=2140n
* step 48, word 10 to word 5
.meas tran select48   trig v(a0) val={vdd/2} cross=1 td=2180n targ v(wl5) val={vdd/2} fall=1 td=2180n
.meas tran deselect48 trig v(a0) val={vdd/2} cross=1 td=2180n targ v(wl10) val={vdd/2} rise=1 td=2180n
.meas tran overlap48  trig v(wl5) val={vdd/2} fall=1 td=2180n targ v(wl10) val={vdd/2} rise=1 td=2180n
* step 49, word 5 to word 10
.meas tran select49   trig v(a0) val={vdd/2} cross=1 td=2220n targ v(wl10) val={vdd/2} fall=1 td=2220n
.meas tran deselect49 trig v(a0) val={vdd/2} cross=1 td=2220n targ v(wl5) val={vdd/2} rise=1 td=2220n
.meas tran overlap49  trig v(wl10) val={vdd/2} fall=1 td=2220n targ v(wl5) val={vdd/2} rise=1 td=2220n
* step 50, word 10 to word 8
.meas tran select50   trig v(a1) val={vdd/2} cross=1 td=2260n targ v(wl8) val={vdd/2} fall=1 td=2260n
.meas tran deselect50 trig v(a1) val={vdd/2} cross=1 td=2260n targ v(wl10) val={vdd/2} rise=1 td=2260n
.meas tran overlap50  trig v(wl8) val={vdd/2} fall=1 td=2260n targ v(wl10) val={vdd/2} rise=1 td=2260n
* step 51, word 8 to word 10
.meas tran select51   trig v(a1) val={vdd/2} cross=1 td=2300n targ v(wl10) val={vdd/2} fall=1 td=2300n
.meas tran deselect51 trig v(a1) val={vdd/2} cross=1 td=2300n targ v(wl8) val={vdd/2} rise=1 td=2300n
.meas tran overlap51  trig v(wl10) val={vdd/2} fall=1 td=2300n targ v(wl8) val={vdd/2} rise=1 td=2300n
* step 52, word 10 to word 11
.meas tran select52   trig v(a0) val={vdd/2} cross=1 td=2340n targ v(wl11) val={vdd/2} fall=1 td=2340n
.meas tran deselect52 trig v(a0) val={vdd/2} cross=1 td=2340n targ v(wl10) val={vdd/2} rise=1 td=2340n
.meas tran overlap52  trig v(wl11) val={vdd/2} fall=1 td=2340n targ v(wl10) val={vdd/2} rise=1 td=2340n
* step 53, word 11 to word 15
.meas tran select53   trig v(a2) val={vdd/2} cross=1 td=2380n targ v(wl15) val={vdd/2} fall=1 td=2380n
.meas tran deselect53 trig v(a2) val={vdd/2} cross=1 td=2380n targ v(wl11) val={vdd/2} rise=1 td=2380n
.meas tran overlap53  trig v(wl15) val={vdd/2} fall=1 td=2380n targ v(wl11) val={vdd/2} rise=1 td=2380n
* step 54, word 15 to word 13
.meas tran select54   trig v(a1) val={vdd/2} cross=1 td=2420n targ v(wl13) val={vdd/2} fall=1 td=2420n
.meas tran deselect54 trig v(a1) val={vdd/2} cross=1 td=2420n targ v(wl15) val={vdd/2} rise=1 td=2420n
.meas tran overlap54  trig v(wl13) val={vdd/2} fall=1 td=2420n targ v(wl15) val={vdd/2} rise=1 td=2420n
* step 55, word 13 to word 2
.meas tran select55   trig v(a0) val={vdd/2} cross=1 td=2460n targ v(wl2) val={vdd/2} fall=1 td=2460n
.meas tran deselect55 trig v(a0) val={vdd/2} cross=1 td=2460n targ v(wl13) val={vdd/2} rise=1 td=2460n
.meas tran overlap55  trig v(wl2) val={vdd/2} fall=1 td=2460n targ v(wl13) val={vdd/2} rise=1 td=2460n
* step 56, word 2 to word 13
.meas tran select56   trig v(a0) val={vdd/2} cross=1 td=2500n targ v(wl13) val={vdd/2} fall=1 td=2500n
.meas tran deselect56 trig v(a0) val={vdd/2} cross=1 td=2500n targ v(wl2) val={vdd/2} rise=1 td=2500n
.meas tran overlap56  trig v(wl13) val={vdd/2} fall=1 td=2500n targ v(wl2) val={vdd/2} rise=1 td=2500n
* step 57, word 13 to word 5
.meas tran select57   trig v(a3) val={vdd/2} cross=1 td=2540n targ v(wl5) val={vdd/2} fall=1 td=2540n
.meas tran deselect57 trig v(a3) val={vdd/2} cross=1 td=2540n targ v(wl13) val={vdd/2} rise=1 td=2540n
.meas tran overlap57  trig v(wl5) val={vdd/2} fall=1 td=2540n targ v(wl13) val={vdd/2} rise=1 td=2540n
* step 58, word 5 to word 13
.meas tran select58   trig v(a3) val={vdd/2} cross=1 td=2580n targ v(wl13) val={vdd/2} fall=1 td=2580n
.meas tran deselect58 trig v(a3) val={vdd/2} cross=1 td=2580n targ v(wl5) val={vdd/2} rise=1 td=2580n
.meas tran overlap58  trig v(wl13) val={vdd/2} fall=1 td=2580n targ v(wl5) val={vdd/2} rise=1 td=2580n
* step 59, word 13 to word 9
.meas tran select59   trig v(a2) val={vdd/2} cross=1 td=2620n targ v(wl9) val={vdd/2} fall=1 td=2620n
.meas tran deselect59 trig v(a2) val={vdd/2} cross=1 td=2620n targ v(wl13) val={vdd/2} rise=1 td=2620n
.meas tran overlap59  trig v(wl9) val={vdd/2} fall=1 td=2620n targ v(wl13) val={vdd/2} rise=1 td=2620n
* step 60, word 9 to word 13
.meas tran select60   trig v(a2) val={vdd/2} cross=1 td=2660n targ v(wl13) val={vdd/2} fall=1 td=2660n
.meas tran deselect60 trig v(a2) val={vdd/2} cross=1 td=2660n targ v(wl9) val={vdd/2} rise=1 td=2660n
.meas tran overlap60  trig v(wl13) val={vdd/2} fall=1 td=2660n targ v(wl9) val={vdd/2} rise=1 td=2660n
* step 61, word 13 to word 12
.meas tran select61   trig v(a0) val={vdd/2} cross=1 td=2700n targ v(wl12) val={vdd/2} fall=1 td=2700n
.meas tran deselect61 trig v(a0) val={vdd/2} cross=1 td=2700n targ v(wl13) val={vdd/2} rise=1 td=2700n
.meas tran overlap61  trig v(wl12) val={vdd/2} fall=1 td=2700n targ v(wl13) val={vdd/2} rise=1 td=2700n
* step 62, word 12 to word 3
.meas tran select62   trig v(a0) val={vdd/2} cross=1 td=2740n targ v(wl3) val={vdd/2} fall=1 td=2740n
.meas tran deselect62 trig v(a0) val={vdd/2} cross=1 td=2740n targ v(wl12) val={vdd/2} rise=1 td=2740n
.meas tran overlap62  trig v(wl3) val={vdd/2} fall=1 td=2740n targ v(wl12) val={vdd/2} rise=1 td=2740n
* step 63, word 3 to word 12
.meas tran select63   trig v(a0) val={vdd/2} cross=1 td=2780n targ v(wl12) val={vdd/2} fall=1 td=2780n
.meas tran deselect63 trig v(a0) val={vdd/2} cross=1 td=2780n targ v(wl3) val={vdd/2} rise=1 td=2780n
.meas tran overlap63  trig v(wl12) val={vdd/2} fall=1 td=2780n targ v(wl3) val={vdd/2} rise=1 td=2780n
* step 64, word 12 to word 4
.meas tran select64   trig v(a3) val={vdd/2} cross=1 td=2820n targ v(wl4) val={vdd/2} fall=1 td=2820n
.meas tran deselect64 trig v(a3) val={vdd/2} cross=1 td=2820n targ v(wl12) val={vdd/2} rise=1 td=2820n
.meas tran overlap64  trig v(wl4) val={vdd/2} fall=1 td=2820n targ v(wl12) val={vdd/2} rise=1 td=2820n
* step 65, word 4 to word 12
.meas tran select65   trig v(a3) val={vdd/2} cross=1 td=2860n targ v(wl12) val={vdd/2} fall=1 td=2860n
.meas tran deselect65 trig v(a3) val={vdd/2} cross=1 td=2860n targ v(wl4) val={vdd/2} rise=1 td=2860n
.meas tran overlap65  trig v(wl12) val={vdd/2} fall=1 td=2860n targ v(wl4) val={vdd/2} rise=1 td=2860n
* step 66, word 12 to word 8
.meas tran select66   trig v(a2) val={vdd/2} cross=1 td=2900n targ v(wl8) val={vdd/2} fall=1 td=2900n
.meas tran deselect66 trig v(a2) val={vdd/2} cross=1 td=2900n targ v(wl12) val={vdd/2} rise=1 td=2900n
.meas tran overlap66  trig v(wl8) val={vdd/2} fall=1 td=2900n targ v(wl12) val={vdd/2} rise=1 td=2900n
* step 67, word 8 to word 12
.meas tran select67   trig v(a2) val={vdd/2} cross=1 td=2940n targ v(wl12) val={vdd/2} fall=1 td=2940n
.meas tran deselect67 trig v(a2) val={vdd/2} cross=1 td=2940n targ v(wl8) val={vdd/2} rise=1 td=2940n
.meas tran overlap67  trig v(wl12) val={vdd/2} fall=1 td=2940n targ v(wl8) val={vdd/2} rise=1 td=2940n
* step 68, word 12 to word 13
.meas tran select68   trig v(a0) val={vdd/2} cross=1 td=2980n targ v(wl13) val={vdd/2} fall=1 td=2980n
.meas tran deselect68 trig v(a0) val={vdd/2} cross=1 td=2980n targ v(wl12) val={vdd/2} rise=1 td=2980n
.meas tran overlap68  trig v(wl13) val={vdd/2} fall=1 td=2980n targ v(wl12) val={vdd/2} rise=1 td=2980n
* step 69, word 13 to word 15
.meas tran select69   trig v(a1) val={vdd/2} cross=1 td=3020n targ v(wl15) val={vdd/2} fall=1 td=3020n
.meas tran deselect69 trig v(a1) val={vdd/2} cross=1 td=3020n targ v(wl13) val={vdd/2} rise=1 td=3020n
.meas tran overlap69  trig v(wl15) val={vdd/2} fall=1 td=3020n targ v(wl13) val={vdd/2} rise=1 td=3020n
* step 70, word 15 to word 14
.meas tran select70   trig v(a0) val={vdd/2} cross=1 td=3060n targ v(wl14) val={vdd/2} fall=1 td=3060n
.meas tran deselect70 trig v(a0) val={vdd/2} cross=1 td=3060n targ v(wl15) val={vdd/2} rise=1 td=3060n
.meas tran overlap70  trig v(wl14) val={vdd/2} fall=1 td=3060n targ v(wl15) val={vdd/2} rise=1 td=3060n
* step 71, word 14 to word 1
.meas tran select71   trig v(a0) val={vdd/2} cross=1 td=3100n targ v(wl1) val={vdd/2} fall=1 td=3100n
.meas tran deselect71 trig v(a0) val={vdd/2} cross=1 td=3100n targ v(wl14) val={vdd/2} rise=1 td=3100n
.meas tran overlap71  trig v(wl1) val={vdd/2} fall=1 td=3100n targ v(wl14) val={vdd/2} rise=1 td=3100n
* step 72, word 1 to word 14
.meas tran select72   trig v(a0) val={vdd/2} cross=1 td=3140n targ v(wl14) val={vdd/2} fall=1 td=3140n
.meas tran deselect72 trig v(a0) val={vdd/2} cross=1 td=3140n targ v(wl1) val={vdd/2} rise=1 td=3140n
.meas tran overlap72  trig v(wl14) val={vdd/2} fall=1 td=3140n targ v(wl1) val={vdd/2} rise=1 td=3140n
* step 73, word 14 to word 6
.meas tran select73   trig v(a3) val={vdd/2} cross=1 td=3180n targ v(wl6) val={vdd/2} fall=1 td=3180n
.meas tran deselect73 trig v(a3) val={vdd/2} cross=1 td=3180n targ v(wl14) val={vdd/2} rise=1 td=3180n
.meas tran overlap73  trig v(wl6) val={vdd/2} fall=1 td=3180n targ v(wl14) val={vdd/2} rise=1 td=3180n
* step 74, word 6 to word 14
.meas tran select74   trig v(a3) val={vdd/2} cross=1 td=3220n targ v(wl14) val={vdd/2} fall=1 td=3220n
.meas tran deselect74 trig v(a3) val={vdd/2} cross=1 td=3220n targ v(wl6) val={vdd/2} rise=1 td=3220n
.meas tran overlap74  trig v(wl14) val={vdd/2} fall=1 td=3220n targ v(wl6) val={vdd/2} rise=1 td=3220n
* step 75, word 14 to word 10
.meas tran select75   trig v(a2) val={vdd/2} cross=1 td=3260n targ v(wl10) val={vdd/2} fall=1 td=3260n
.meas tran deselect75 trig v(a2) val={vdd/2} cross=1 td=3260n targ v(wl14) val={vdd/2} rise=1 td=3260n
.meas tran overlap75  trig v(wl10) val={vdd/2} fall=1 td=3260n targ v(wl14) val={vdd/2} rise=1 td=3260n
* step 76, word 10 to word 14
.meas tran select76   trig v(a2) val={vdd/2} cross=1 td=3300n targ v(wl14) val={vdd/2} fall=1 td=3300n
.meas tran deselect76 trig v(a2) val={vdd/2} cross=1 td=3300n targ v(wl10) val={vdd/2} rise=1 td=3300n
.meas tran overlap76  trig v(wl14) val={vdd/2} fall=1 td=3300n targ v(wl10) val={vdd/2} rise=1 td=3300n
* step 77, word 14 to word 12
.meas tran select77   trig v(a1) val={vdd/2} cross=1 td=3340n targ v(wl12) val={vdd/2} fall=1 td=3340n
.meas tran deselect77 trig v(a1) val={vdd/2} cross=1 td=3340n targ v(wl14) val={vdd/2} rise=1 td=3340n
.meas tran overlap77  trig v(wl12) val={vdd/2} fall=1 td=3340n targ v(wl14) val={vdd/2} rise=1 td=3340n
* step 78, word 12 to word 14
.meas tran select78   trig v(a1) val={vdd/2} cross=1 td=3380n targ v(wl14) val={vdd/2} fall=1 td=3380n
.meas tran deselect78 trig v(a1) val={vdd/2} cross=1 td=3380n targ v(wl12) val={vdd/2} rise=1 td=3380n
.meas tran overlap78  trig v(wl14) val={vdd/2} fall=1 td=3380n targ v(wl12) val={vdd/2} rise=1 td=3380n
* step 79, word 14 to word 15
.meas tran select79   trig v(a0) val={vdd/2} cross=1 td=3420n targ v(wl15) val={vdd/2} fall=1 td=3420n
.meas tran deselect79 trig v(a0) val={vdd/2} cross=1 td=3420n targ v(wl14) val={vdd/2} rise=1 td=3420n
.meas tran overlap79  trig v(wl15) val={vdd/2} fall=1 td=3420n targ v(wl14) val={vdd/2} rise=1 td=3420n
* step 80, word 15 to word 0
.meas tran select80   trig v(a0) val={vdd/2} cross=1 td=3460n targ v(wl0) val={vdd/2} fall=1 td=3460n
.meas tran deselect80 trig v(a0) val={vdd/2} cross=1 td=3460n targ v(wl15) val={vdd/2} rise=1 td=3460n
.meas tran overlap80  trig v(wl0) val={vdd/2} fall=1 td=3460n targ v(wl15) val={vdd/2} rise=1 td=3460n
* step 81, word 0 to word 5
.meas tran select81   trig v(a0) val={vdd/2} cross=1 td=3500n targ v(wl5) val={vdd/2} fall=1 td=3500n
.meas tran deselect81 trig v(a0) val={vdd/2} cross=1 td=3500n targ v(wl0) val={vdd/2} rise=1 td=3500n
.meas tran overlap81  trig v(wl5) val={vdd/2} fall=1 td=3500n targ v(wl0) val={vdd/2} rise=1 td=3500n
* step 82, word 5 to word 0
.meas tran select82   trig v(a0) val={vdd/2} cross=1 td=3540n targ v(wl0) val={vdd/2} fall=1 td=3540n
.meas tran deselect82 trig v(a0) val={vdd/2} cross=1 td=3540n targ v(wl5) val={vdd/2} rise=1 td=3540n
.meas tran overlap82  trig v(wl0) val={vdd/2} fall=1 td=3540n targ v(wl5) val={vdd/2} rise=1 td=3540n
* step 83, word 0 to word 6
.meas tran select83   trig v(a1) val={vdd/2} cross=1 td=3580n targ v(wl6) val={vdd/2} fall=1 td=3580n
.meas tran deselect83 trig v(a1) val={vdd/2} cross=1 td=3580n targ v(wl0) val={vdd/2} rise=1 td=3580n
.meas tran overlap83  trig v(wl6) val={vdd/2} fall=1 td=3580n targ v(wl0) val={vdd/2} rise=1 td=3580n
* step 84, word 6 to word 0
.meas tran select84   trig v(a1) val={vdd/2} cross=1 td=3620n targ v(wl0) val={vdd/2} fall=1 td=3620n
.meas tran deselect84 trig v(a1) val={vdd/2} cross=1 td=3620n targ v(wl6) val={vdd/2} rise=1 td=3620n
.meas tran overlap84  trig v(wl0) val={vdd/2} fall=1 td=3620n targ v(wl6) val={vdd/2} rise=1 td=3620n
* step 85, word 0 to word 10
.meas tran select85   trig v(a1) val={vdd/2} cross=1 td=3660n targ v(wl10) val={vdd/2} fall=1 td=3660n
.meas tran deselect85 trig v(a1) val={vdd/2} cross=1 td=3660n targ v(wl0) val={vdd/2} rise=1 td=3660n
.meas tran overlap85  trig v(wl10) val={vdd/2} fall=1 td=3660n targ v(wl0) val={vdd/2} rise=1 td=3660n
* step 86, word 10 to word 0
.meas tran select86   trig v(a1) val={vdd/2} cross=1 td=3700n targ v(wl0) val={vdd/2} fall=1 td=3700n
.meas tran deselect86 trig v(a1) val={vdd/2} cross=1 td=3700n targ v(wl10) val={vdd/2} rise=1 td=3700n
.meas tran overlap86  trig v(wl0) val={vdd/2} fall=1 td=3700n targ v(wl10) val={vdd/2} rise=1 td=3700n
* step 87, word 0 to word 7
.meas tran select87   trig v(a0) val={vdd/2} cross=1 td=3740n targ v(wl7) val={vdd/2} fall=1 td=3740n
.meas tran deselect87 trig v(a0) val={vdd/2} cross=1 td=3740n targ v(wl0) val={vdd/2} rise=1 td=3740n
.meas tran overlap87  trig v(wl7) val={vdd/2} fall=1 td=3740n targ v(wl0) val={vdd/2} rise=1 td=3740n
* step 88, word 7 to word 0
.meas tran select88   trig v(a0) val={vdd/2} cross=1 td=3780n targ v(wl0) val={vdd/2} fall=1 td=3780n
.meas tran deselect88 trig v(a0) val={vdd/2} cross=1 td=3780n targ v(wl7) val={vdd/2} rise=1 td=3780n
.meas tran overlap88  trig v(wl0) val={vdd/2} fall=1 td=3780n targ v(wl7) val={vdd/2} rise=1 td=3780n
* step 89, word 0 to word 11
.meas tran select89   trig v(a0) val={vdd/2} cross=1 td=3820n targ v(wl11) val={vdd/2} fall=1 td=3820n
.meas tran deselect89 trig v(a0) val={vdd/2} cross=1 td=3820n targ v(wl0) val={vdd/2} rise=1 td=3820n
.meas tran overlap89  trig v(wl11) val={vdd/2} fall=1 td=3820n targ v(wl0) val={vdd/2} rise=1 td=3820n
* step 90, word 11 to word 0
.meas tran select90   trig v(a0) val={vdd/2} cross=1 td=3860n targ v(wl0) val={vdd/2} fall=1 td=3860n
.meas tran deselect90 trig v(a0) val={vdd/2} cross=1 td=3860n targ v(wl11) val={vdd/2} rise=1 td=3860n
.meas tran overlap90  trig v(wl0) val={vdd/2} fall=1 td=3860n targ v(wl11) val={vdd/2} rise=1 td=3860n
* step 91, word 0 to word 14
.meas tran select91   trig v(a1) val={vdd/2} cross=1 td=3900n targ v(wl14) val={vdd/2} fall=1 td=3900n
.meas tran deselect91 trig v(a1) val={vdd/2} cross=1 td=3900n targ v(wl0) val={vdd/2} rise=1 td=3900n
.meas tran overlap91  trig v(wl14) val={vdd/2} fall=1 td=3900n targ v(wl0) val={vdd/2} rise=1 td=3900n
* step 92, word 14 to word 0
.meas tran select92   trig v(a1) val={vdd/2} cross=1 td=3940n targ v(wl0) val={vdd/2} fall=1 td=3940n
.meas tran deselect92 trig v(a1) val={vdd/2} cross=1 td=3940n targ v(wl14) val={vdd/2} rise=1 td=3940n
.meas tran overlap92  trig v(wl0) val={vdd/2} fall=1 td=3940n targ v(wl14) val={vdd/2} rise=1 td=3940n

* Worst of all steps
.meas tran select_ns param='1e9*max(max(max(max(max(max(max(select1, 
+ select2), max(select3, select4)), max(max(select5, select6), max(select7, 
+ select8))), max(max(max(select9, select10), max(select11, select12)), 
+ max(max(select13, select14), max(select15, select16)))), 
+ max(max(max(max(select17, select18), max(select19, select20)), 
+ max(max(select21, select22), max(select23, select24))), 
+ max(max(max(select25, select26), max(select27, select28)), 
+ max(max(select29, select30), max(select31, select32))))), 
+ max(max(max(max(max(select33, select34), max(select35, select36)), 
+ max(max(select37, select38), max(select39, select40))), 
+ max(max(max(select41, select42), max(select43, select44)), 
+ max(max(select45, select46), max(select47, select48)))), 
+ max(max(max(max(select49, select50), max(select51, select52)), 
+ max(max(select53, select54), max(select55, select56))), 
+ max(max(max(select57, select58), max(select59, select60)), 
+ max(max(select61, select62), max(select63, select64)))))), 
+ max(max(max(max(max(select65, select66), max(select67, select68)), 
+ max(max(select69, select70), max(select71, select72))), 
+ max(max(max(select73, select74), max(select75, select76)), 
+ max(max(select77, select78), max(select79, select80)))), 
+ max(max(max(max(select81, select82), max(select83, select84)), 
+ max(max(select85, select86), max(select87, select88))), max(max(select89, 
+ select90), max(select91, select92)))))'
.meas tran deselect_ns param='1e9*max(max(max(max(max(max(max(deselect1, 
+ deselect2), max(deselect3, deselect4)), max(max(deselect5, deselect6), 
+ max(deselect7, deselect8))), max(max(max(deselect9, deselect10), 
+ max(deselect11, deselect12)), max(max(deselect13, deselect14), 
+ max(deselect15, deselect16)))), max(max(max(max(deselect17, deselect18), 
+ max(deselect19, deselect20)), max(max(deselect21, deselect22), 
+ max(deselect23, deselect24))), max(max(max(deselect25, deselect26), 
+ max(deselect27, deselect28)), max(max(deselect29, deselect30), 
+ max(deselect31, deselect32))))), max(max(max(max(max(deselect33, 
+ deselect34), max(deselect35, deselect36)), max(max(deselect37, deselect38), 
+ max(deselect39, deselect40))), max(max(max(deselect41, deselect42), 
+ max(deselect43, deselect44)), max(max(deselect45, deselect46), 
+ max(deselect47, deselect48)))), max(max(max(max(deselect49, deselect50), 
+ max(deselect51, deselect52)), max(max(deselect53, deselect54), 
+ max(deselect55, deselect56))), max(max(max(deselect57, deselect58), 
+ max(deselect59, deselect60)), max(max(deselect61, deselect62), 
+ max(deselect63, deselect64)))))), max(max(max(max(max(deselect65, 
+ deselect66), max(deselect67, deselect68)), max(max(deselect69, deselect70), 
+ max(deselect71, deselect72))), max(max(max(deselect73, deselect74), 
+ max(deselect75, deselect76)), max(max(deselect77, deselect78), 
+ max(deselect79, deselect80)))), max(max(max(max(deselect81, deselect82), 
+ max(deselect83, deselect84)), max(max(deselect85, deselect86), 
+ max(deselect87, deselect88))), max(max(deselect89, deselect90), 
+ max(deselect91, deselect92)))))'
.meas tran overlap_ns param='1e9*min(min(min(min(min(min(min(overlap1, 
+ overlap2), min(overlap3, overlap4)), min(min(overlap5, overlap6), 
+ min(overlap7, overlap8))), min(min(min(overlap9, overlap10), min(overlap11, 
+ overlap12)), min(min(overlap13, overlap14), min(overlap15, overlap16)))), 
+ min(min(min(min(overlap17, overlap18), min(overlap19, overlap20)), 
+ min(min(overlap21, overlap22), min(overlap23, overlap24))), 
+ min(min(min(overlap25, overlap26), min(overlap27, overlap28)), 
+ min(min(overlap29, overlap30), min(overlap31, overlap32))))), 
+ min(min(min(min(min(overlap33, overlap34), min(overlap35, overlap36)), 
+ min(min(overlap37, overlap38), min(overlap39, overlap40))), 
+ min(min(min(overlap41, overlap42), min(overlap43, overlap44)), 
+ min(min(overlap45, overlap46), min(overlap47, overlap48)))), 
+ min(min(min(min(overlap49, overlap50), min(overlap51, overlap52)), 
+ min(min(overlap53, overlap54), min(overlap55, overlap56))), 
+ min(min(min(overlap57, overlap58), min(overlap59, overlap60)), 
+ min(min(overlap61, overlap62), min(overlap63, overlap64)))))), 
+ min(min(min(min(min(overlap65, overlap66), min(overlap67, overlap68)), 
+ min(min(overlap69, overlap70), min(overlap71, overlap72))), 
+ min(min(min(overlap73, overlap74), min(overlap75, overlap76)), 
+ min(min(overlap77, overlap78), min(overlap79, overlap80)))), 
+ min(min(min(min(overlap81, overlap82), min(overlap83, overlap84)), 
+ min(min(overlap85, overlap86), min(overlap87, overlap88))), 
+ min(min(overlap89, overlap90), min(overlap91, overlap92)))))'

* -----------------------------------------------------------------------------
* Stray selects
* -----------------------------------------------------------------------------
* Each word line is watched from the step after its deselect up to the edge
* that selects it again, so no step inside a window names it as old or new.
* A stray select reads near 0. Every idle line also dips together by up to
* 0.15 of vdd on some steps, which no select causes. A window that opens
* before the first step starts at 290 ns, once every line has settled high.
.meas tran stray0_1   min v(wl0) from=660n to=3460n
.meas tran stray0 param='stray0_1'
.meas tran stray1_1   min v(wl1) from=380n to=740n
.meas tran stray1_2   min v(wl1) from=820n to=980n
.meas tran stray1_3   min v(wl1) from=1060n to=1780n
.meas tran stray1_4   min v(wl1) from=1860n to=3100n
.meas tran stray1_5   min v(wl1) from=3180n to=3980n
.meas tran stray1 param='min(min(min(stray1_1, stray1_2), min(stray1_3, 
+ stray1_4)), stray1_5)'
.meas tran stray2_1   min v(wl2) from=290n to=380n
.meas tran stray2_2   min v(wl2) from=460n to=820n
.meas tran stray2_3   min v(wl2) from=900n to=1220n
.meas tran stray2_4   min v(wl2) from=1300n to=2100n
.meas tran stray2_5   min v(wl2) from=2180n to=2460n
.meas tran stray2_6   min v(wl2) from=2540n to=3980n
.meas tran stray2 param='min(min(min(stray2_1, stray2_2), min(stray2_3, 
+ stray2_4)), min(stray2_5, stray2_6))'
.meas tran stray3_1   min v(wl3) from=290n to=700n
.meas tran stray3_2   min v(wl3) from=940n to=1580n
.meas tran stray3_3   min v(wl3) from=1660n to=2740n
.meas tran stray3_4   min v(wl3) from=2820n to=3980n
.meas tran stray3 param='min(min(stray3_1, stray3_2), min(stray3_3, 
+ stray3_4))'
.meas tran stray4_1   min v(wl4) from=290n to=460n
.meas tran stray4_2   min v(wl4) from=540n to=1060n
.meas tran stray4_3   min v(wl4) from=1140n to=1300n
.meas tran stray4_4   min v(wl4) from=1380n to=1660n
.meas tran stray4_5   min v(wl4) from=1740n to=2820n
.meas tran stray4_6   min v(wl4) from=2900n to=3980n
.meas tran stray4 param='min(min(min(stray4_1, stray4_2), min(stray4_3, 
+ stray4_4)), min(stray4_5, stray4_6))'
.meas tran stray5_1   min v(wl5) from=290n to=940n
.meas tran stray5_2   min v(wl5) from=1180n to=2180n
.meas tran stray5_3   min v(wl5) from=2260n to=2540n
.meas tran stray5_4   min v(wl5) from=2620n to=3500n
.meas tran stray5_5   min v(wl5) from=3580n to=3980n
.meas tran stray5 param='min(min(min(stray5_1, stray5_2), min(stray5_3, 
+ stray5_4)), stray5_5)'
.meas tran stray6_1   min v(wl6) from=290n to=1180n
.meas tran stray6_2   min v(wl6) from=1420n to=1860n
.meas tran stray6_3   min v(wl6) from=1940n to=3180n
.meas tran stray6_4   min v(wl6) from=3260n to=3580n
.meas tran stray6_5   min v(wl6) from=3660n to=3980n
.meas tran stray6 param='min(min(min(stray6_1, stray6_2), min(stray6_3, 
+ stray6_4)), stray6_5)'
.meas tran stray7_1   min v(wl7) from=290n to=660n
.meas tran stray7_2   min v(wl7) from=740n to=900n
.meas tran stray7_3   min v(wl7) from=980n to=1140n
.meas tran stray7_4   min v(wl7) from=1220n to=1380n
.meas tran stray7_5   min v(wl7) from=1540n to=3740n
.meas tran stray7_6   min v(wl7) from=3820n to=3980n
.meas tran stray7 param='min(min(min(stray7_1, stray7_2), min(stray7_3, 
+ stray7_4)), min(stray7_5, stray7_6))'
.meas tran stray8_1   min v(wl8) from=290n to=540n
.meas tran stray8_2   min v(wl8) from=620n to=1420n
.meas tran stray8_3   min v(wl8) from=1500n to=1940n
.meas tran stray8_4   min v(wl8) from=2020n to=2260n
.meas tran stray8_5   min v(wl8) from=2340n to=2900n
.meas tran stray8_6   min v(wl8) from=2980n to=3980n
.meas tran stray8 param='min(min(min(stray8_1, stray8_2), min(stray8_3, 
+ stray8_4)), min(stray8_5, stray8_6))'
.meas tran stray9_1   min v(wl9) from=290n to=1740n
.meas tran stray9_2   min v(wl9) from=2060n to=2620n
.meas tran stray9_3   min v(wl9) from=2700n to=3980n
.meas tran stray9 param='min(min(stray9_1, stray9_2), stray9_3)'
.meas tran stray10_1  min v(wl10) from=290n to=2060n
.meas tran stray10_2  min v(wl10) from=2380n to=3260n
.meas tran stray10_3  min v(wl10) from=3340n to=3660n
.meas tran stray10_4  min v(wl10) from=3740n to=3980n
.meas tran stray10 param='min(min(stray10_1, stray10_2), min(stray10_3, 
+ stray10_4))'
.meas tran stray11_1  min v(wl11) from=290n to=1540n
.meas tran stray11_2  min v(wl11) from=1780n to=2020n
.meas tran stray11_3  min v(wl11) from=2100n to=2340n
.meas tran stray11_4  min v(wl11) from=2420n to=3820n
.meas tran stray11_5  min v(wl11) from=3900n to=3980n
.meas tran stray11 param='min(min(min(stray11_1, stray11_2), min(stray11_3, 
+ stray11_4)), stray11_5)'
.meas tran stray12_1  min v(wl12) from=290n to=2700n
.meas tran stray12_2  min v(wl12) from=3020n to=3340n
.meas tran stray12_3  min v(wl12) from=3420n to=3980n
.meas tran stray12 param='min(min(stray12_1, stray12_2), stray12_3)'
.meas tran stray13_1  min v(wl13) from=290n to=2420n
.meas tran stray13_2  min v(wl13) from=2740n to=2980n
.meas tran stray13_3  min v(wl13) from=3060n to=3980n
.meas tran stray13 param='min(min(stray13_1, stray13_2), stray13_3)'
.meas tran stray14_1  min v(wl14) from=290n to=3060n
.meas tran stray14_2  min v(wl14) from=3460n to=3900n
.meas tran stray14 param='min(stray14_1, stray14_2)'
.meas tran stray15_1  min v(wl15) from=290n to=620n
.meas tran stray15_2  min v(wl15) from=700n to=1500n
.meas tran stray15_3  min v(wl15) from=1580n to=2380n
.meas tran stray15_4  min v(wl15) from=2460n to=3020n
.meas tran stray15_5  min v(wl15) from=3100n to=3420n
.meas tran stray15_6  min v(wl15) from=3500n to=3980n
.meas tran stray15 param='min(min(min(stray15_1, stray15_2), min(stray15_3, 
+ stray15_4)), min(stray15_5, stray15_6))'

.meas tran stray_ratio param='min(min(min(min(stray0, stray1), min(stray2, 
+ stray3)), min(min(stray4, stray5), min(stray6, stray7))), 
+ min(min(min(stray8, stray9), min(stray10, stray11)), min(min(stray12, 
+ stray13), min(stray14, stray15))))/vdd'

.control
set num_threads=1
save v(a0) v(a1) v(a2) v(a3) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.endc

.end
