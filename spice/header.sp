* -----------------------------------------------------------------------------
* header.sp  Power-gating header switch and its gate driver
* -----------------------------------------------------------------------------

.subckt header en vdd vddv vss

* Gate driver
* The pull-down is three long devices in series. The gate then falls slowly
* enough that the Miller feedback of the switch paces vddv. At 0.13 um the
* ramp took 3 ns at tt, faster than the pg-gated PMOS of the drivers can pull
* the word lines after vddv, with their n-wells on vdd, and the 0 outputs
* pulsed to the full vdd on the wake. At 1.0 um they still reached 0.14 of
* vdd, at 3.0 um 0.002, and at 2.0 um 0.013 (tt, schematic, benches/wake.sp).
xdrive_p   gate    en  vdd     vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ; gate_rise_ns 8.4 at ss, header bench
xdrive_n1  gate    en  drive1  vss  sg13_lv_nmos  w=0.15u  l=2.0u   ; zero_level_ratio 0.013 at tt, schematic, benches/wake.sp
xdrive_n2  drive1  en  drive2  vss  sg13_lv_nmos  w=0.15u  l=2.0u   ; as xdrive_n1
xdrive_n3  drive2  en  vss     vss  sg13_lv_nmos  w=0.15u  l=2.0u   ; enable_valid_ns 34.5 at tt, schematic, benches/wake.sp

* Switch
* The length is 0.3 um, not minimum. The header bench with 20 um at 0.13 um
* gave 48.8 mV of droop at ss and 46.4 nA off at ff, against 35.1 mV and
* 15.2 nA for these 40 um at 0.3 um.
* The drawing has them as one strip of 20 fingers, 2.0 um each.
xswitch1   vddv    gate  vdd   vdd  sg13_lv_pmos  w=10u    l=0.3u   ; droop_mv 35.1 at load_ua 97 at ss, header bench
xswitch2   vddv    gate  vdd   vdd  sg13_lv_pmos  w=10u    l=0.3u   ; off_current_na 15.2 at ff, header bench
xswitch3   vddv    gate  vdd   vdd  sg13_lv_pmos  w=10u    l=0.3u   ; wake_ns 40.2 at ss, header bench
xswitch4   vddv    gate  vdd   vdd  sg13_lv_pmos  w=10u    l=0.3u   ; 10 um is the widest device the kit allows

.ends header
