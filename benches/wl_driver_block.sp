* Bidrom word-line driver bench
* -----------------------------------------------------------------------------
* wl_driver_block.sp  Word-line drivers on the extracted array
* -----------------------------------------------------------------------------

.include ../spice/header.sp
.include ../spice/decoder.sp
.include ../spice/wl_driver.sp
.include ../spice/array.sp

.param power_up=50n
.param stop_time=700n

* Supplies
* Both supplies rise from 0 V with en following them, as in benches/read.sp,
* so no bare operating point of the gated blocks is needed.
vsupply vdd        0   pwl(0 0 {power_up} {vdd})
vbench  vdd_bench  0   pwl(0 0 {power_up} {vdd})

* Header and virtual supply
xdrive_en  en source_en vdd_bench 0 sg13g2_buf_1
vsource_en source_en 0 pwl(0 0 {power_up} {vdd})
xheader    en vdd vddv 0 header

* Row selects
* Rows 7 and 8 are driven through their own predecode inputs. Every other
* row select has one input tied low, so its sel_n holds high.
xdrive_row7 select7 source7 vdd_bench 0 sg13g2_buf_1
xdrive_row8 select8 source8 vdd_bench 0 sg13g2_buf_1
xwire_row7  select7 0 cparasitic c=5f
xwire_row8  select8 0 cparasitic c=5f

xselect0   0        vddv  sel_n0   vdd vddv 0 decoder_select
xselect1   0        vddv  sel_n1   vdd vddv 0 decoder_select
xselect2   0        vddv  sel_n2   vdd vddv 0 decoder_select
xselect3   0        vddv  sel_n3   vdd vddv 0 decoder_select
xselect4   0        vddv  sel_n4   vdd vddv 0 decoder_select
xselect5   0        vddv  sel_n5   vdd vddv 0 decoder_select
xselect6   0        vddv  sel_n6   vdd vddv 0 decoder_select
xselect7   select7  vddv  sel_n7   vdd vddv 0 decoder_select
xselect8   select8  vddv  sel_n8   vdd vddv 0 decoder_select
xselect9   0        vddv  sel_n9   vdd vddv 0 decoder_select
xselect10  0        vddv  sel_n10  vdd vddv 0 decoder_select
xselect11  0        vddv  sel_n11  vdd vddv 0 decoder_select
xselect12  0        vddv  sel_n12  vdd vddv 0 decoder_select
xselect13  0        vddv  sel_n13  vdd vddv 0 decoder_select
xselect14  0        vddv  sel_n14  vdd vddv 0 decoder_select
xselect15  0        vddv  sel_n15  vdd vddv 0 decoder_select

* Word-line drivers
* pg tied to vdd, as during reads
xdriver
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vdd vddv 0 wl_driver

* Array
xarray
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ vdd vddv 0 array

* -----------------------------------------------------------------------------
* Row sequence
* -----------------------------------------------------------------------------
* Word 8 at 200 ns, word 7 at 400 ns, word 8 again at 600 ns. The predecode
* inputs are active high, so a rising source selects its row.
vsource7 source7 0 pwl(0 0  400n 0  401n {vdd}  600n {vdd}  601n 0)
vsource8 source8 0 pwl(0 0  200n 0  201n {vdd}  400n {vdd}  401n 0  600n 0  601n {vdd})

* Largest step
* The header's gate now falls slowly, and with 5 ns the wake at ss stopped
* with 'timestep too small' at 85 ns.
.tran 0.1n {stop_time} 0 1n

* -----------------------------------------------------------------------------
* Edges
* -----------------------------------------------------------------------------
.meas tran fall8_first  trig v(sel_n8) val={vdd/2} fall=1 td=150n targ v(wl8) val={vdd/2} fall=1 td=150n
.meas tran fall7        trig v(sel_n7) val={vdd/2} fall=1 td=350n targ v(wl7) val={vdd/2} fall=1 td=350n
.meas tran rise8        trig v(sel_n8) val={vdd/2} rise=1 td=350n targ v(wl8) val={vdd/2} rise=1 td=350n
.meas tran fall8        trig v(sel_n8) val={vdd/2} fall=1 td=550n targ v(wl8) val={vdd/2} fall=1 td=550n
.meas tran rise7        trig v(sel_n7) val={vdd/2} rise=1 td=550n targ v(wl7) val={vdd/2} rise=1 td=550n

* The rows' own word-line overlap on the two steps, new line falling first
.meas tran overlap7     trig v(wl7) val={vdd/2} fall=1 td=350n targ v(wl8) val={vdd/2} rise=1 td=350n
.meas tran overlap8     trig v(wl8) val={vdd/2} fall=1 td=550n targ v(wl7) val={vdd/2} rise=1 td=550n

* Idle lines stay high
.meas tran idle_min     min v(wl0) from=100n to={stop_time}
.meas tran vddv_min     min v(vddv) from=100n to={stop_time}

.meas tran fall_ns    param='1e9*max(max(fall8_first, fall7), fall8)'
.meas tran rise_ns    param='1e9*min(rise8, rise7)'
.meas tran skew_ns    param='rise_ns - fall_ns'
.meas tran overlap_ns param='1e9*min(overlap7, overlap8)'
.meas tran idle_ratio param='idle_min/vdd'

.control
set num_threads=1
save v(sel_n7) v(sel_n8) v(wl0) v(wl7) v(wl8) v(vddv)
.endc

.end
