* Bidrom header bench
* -----------------------------------------------------------------------------
* header.sp  Header wake-up, droop, inrush and off-current
* -----------------------------------------------------------------------------

.include ../spice/header.sp
.include ../spice/decoder.sp
.include ../spice/wl_driver.sp
.include ../spice/array.sp
.include ../spice/out_buffer.sp

* Supplies
* Both supplies rise from 0 V with en low, so the operating point is the
* all-zero one at every corner.
vsupply vdd        0            pwl(0 0 1u {vdd})
vbench  vdd_bench  0            pwl(0 0 1u {vdd})
vheader vdd        vdd_header   0
vheader_off vdd    vdd_off      0

* Pin drivers on the bench supply
* en rises at 3 us, a0 steps word 0 to word 1 at 4 us (the worst access),
* the load switch turns on at 5 us and en falls at 5.6 us.
vsource_clear source_clear 0 pwl(0 0 1u {vdd} 2.8u {vdd} 2.801u 0)
vsource_en   source_en   0  pwl(0 0 3u 0 3.001u {vdd} 5.6u {vdd} 5.601u 0)
vsource_a0   source_a0   0  pwl(0 0 4u 0 4.001u {vdd})
vsource_load source_load 0  pwl(0 0 5u 0 5.001u {vdd})
xdrive_en    en          source_en    vdd_bench 0 sg13g2_buf_1
xdrive_a0    a0          source_a0    vdd_bench 0 sg13g2_buf_1
xdrive_a1    a1          0            vdd_bench 0 sg13g2_buf_1
xdrive_a2    a2          0            vdd_bench 0 sg13g2_buf_1
xdrive_a3    a3          0            vdd_bench 0 sg13g2_buf_1
xdrive_load  load_gate   source_load  vdd_bench 0 sg13g2_buf_1
xdrive_clear clear_gate  source_clear vdd_bench 0 sg13g2_buf_1
xdrive_off   en_off      0            vdd_bench 0 sg13g2_buf_1

* Header under test
xheader en vdd_header vddv 0 header

* Blocks on vddv, as in the macro
xdecoder a0 a1 a2 a3 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7
+ sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ pg vdd vddv 0 decoder
xdriver sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7
+ sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pg vdd vddv 0 wl_driver
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ vdd vddv 0 array
xout en vddv bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ pg vdd 0 out_buffer

* Wire loads of the top level
xwire_vddv vddv 0 cparasitic c=40f
xwire_pg   pg   0 cparasitic c=15f
xwire_wl0  wl0  0 cparasitic c=10f
xwire_wl1  wl1  0 cparasitic c=10f
xwire_wl2  wl2  0 cparasitic c=10f
xwire_wl3  wl3  0 cparasitic c=10f
xwire_wl4  wl4  0 cparasitic c=10f
xwire_wl5  wl5  0 cparasitic c=10f
xwire_wl6  wl6  0 cparasitic c=10f
xwire_wl7  wl7  0 cparasitic c=10f
xwire_wl8  wl8  0 cparasitic c=10f
xwire_wl9  wl9  0 cparasitic c=10f
xwire_wl10 wl10 0 cparasitic c=10f
xwire_wl11 wl11 0 cparasitic c=10f
xwire_wl12 wl12 0 cparasitic c=10f
xwire_wl13 wl13 0 cparasitic c=10f
xwire_wl14 wl14 0 cparasitic c=10f
xwire_wl15 wl15 0 cparasitic c=10f
xwire_bl0  bl0  0 cparasitic c=12f
xwire_bl1  bl1  0 cparasitic c=12f
xwire_bl2  bl2  0 cparasitic c=12f
xwire_bl3  bl3  0 cparasitic c=12f
xwire_bl4  bl4  0 cparasitic c=12f
xwire_bl5  bl5  0 cparasitic c=12f
xwire_bl6  bl6  0 cparasitic c=12f
xwire_bl7  bl7  0 cparasitic c=12f
xwire_bl8  bl8  0 cparasitic c=12f
xwire_bl9  bl9  0 cparasitic c=12f
xwire_bl10 bl10 0 cparasitic c=12f
xwire_bl11 bl11 0 cparasitic c=12f
xwire_bl12 bl12 0 cparasitic c=12f
xwire_bl13 bl13 0 cparasitic c=12f
xwire_bl14 bl14 0 cparasitic c=12f
xwire_bl15 bl15 0 cparasitic c=12f

* Discharge
* The well junctions lift vddv to about half of vdd during power-up. It is
* pulled to 0 V until 200 ns before en rises, so that the wake-up starts from
* the longest distance.
xclear vddv clear_gate 0 0 sg13_lv_nmos w=1u l=0.13u

* Load step
* A single NMOS in saturation draws close to 100 uA from vddv at ss, 0.7 V,
* 0 C. Its current is printed beside the droop, because it grows at the
* faster corners.
vsink vddv sink 0
xsink sink load_gate 0 0 sg13_lv_nmos w=3u   l=0.13u

* Off-current
* A second header is held off with its vddv tied to ground, which puts the
* full supply across the switch.
xheader_off en_off vdd_off 0 0 header

* The largest step is 1 ns: with 2 ns the drawn blocks stopped with
* 'timestep too small' 28 ns after en rose, while vddv woke, at ss, 0.7 V,
* 0 C with bcs passives.
.tran 2n 5.8u 0 1n

.control
set num_threads=1
save vdd vddv en pg xheader.gate vheader#branch vheader_off#branch vsink#branch
run

* off-current, header alone
meas tran off_current avg i(vheader_off) from=2u to=3u

* wake-up from a discharged vddv
meas tran vdd_level  find v(vdd) at=2.9u
meas tran vddv_start find v(vddv) at=2.9u
let en_half = vdd_level/2
let vddv_good = 0.95*vdd_level
meas tran en_rise    when v(en)=$&en_half rise=1 td=2.9u
meas tran vddv_up    when v(vddv)=$&vddv_good rise=1 td=2.9u
meas tran pg_up      when v(pg)=$&en_half rise=1 td=2.9u
meas tran gate_down  when v(xheader.gate)=$&en_half fall=1 td=2.9u
meas tran inrush     max i(vheader) from=2.9u to=3.9u

* droop in the worst access, word 0 to word 1
meas tran vddv_read  min v(vddv) from=3.9u to=4.9u
meas tran read_peak  max i(vheader) from=3.9u to=4.9u

* droop at the load step
meas tran vddv_load  min v(vddv) from=4.9u to=5.6u
meas tran load       avg i(vsink) from=5.4u to=5.6u

* header gate back at vdd
meas tran en_fall    when v(en)=$&en_half fall=1 td=5.5u
meas tran gate_up    when v(xheader.gate)=$&en_half rise=1 td=5.5u

let droop_mv = (vdd_level - vddv_load)*1e3
let load_ua = load*1e6
let droop_read_mv = (vdd_level - vddv_read)*1e3
let read_peak_ua = read_peak*1e6
let wake_ns = (vddv_up - en_rise)*1e9
let pg_ns = (pg_up - en_rise)*1e9
let gate_fall_ns = (gate_down - en_rise)*1e9
let gate_rise_ns = (gate_up - en_fall)*1e9
let inrush_ma = inrush*1e3
let vddv_start_mv = vddv_start*1e3
let off_current_na = off_current*1e9
echo "droop_mv = $&droop_mv"
echo "load_ua = $&load_ua"
echo "droop_read_mv = $&droop_read_mv"
echo "read_peak_ua = $&read_peak_ua"
echo "wake_ns = $&wake_ns"
echo "pg_ns = $&pg_ns"
echo "gate_fall_ns = $&gate_fall_ns"
echo "gate_rise_ns = $&gate_rise_ns"
echo "inrush_ma = $&inrush_ma"
echo "vddv_start_mv = $&vddv_start_mv"
echo "off_current_na = $&off_current_na"
.endc
.end
