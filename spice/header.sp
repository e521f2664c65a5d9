* -----------------------------------------------------------------------------
* header.sp  Power-gating header switch and its gate driver
* -----------------------------------------------------------------------------

.subckt header en vdd vddv vss

* Gate driver
* The pull-down is three minimum devices in series. The gate then falls slowly
* enough that the Miller feedback of the switch paces vddv, which keeps the
* inrush below 1 mA at ff.
xdrive_p   gate    en  vdd     vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ; gate back at vdd/2 6.7 ns after en falls, path_ss_0.sp
xdrive_n1  gate    en  drive1  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ; 0.73 mA inrush peak at ff, path_ff_0.sp
xdrive_n2  drive1  en  drive2  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ; two in series gave 0.84 mA at ff, wake_ff.sp
xdrive_n3  drive2  en  vss     vss  sg13_lv_nmos  w=0.15u  l=0.13u  ; gate at vdd/2 15 ns after en at ss, path_ss_0.sp

* Switch
* The length is 0.3 um, not minimum. At 0.13 um the short-channel leakage at
* 0.9 V and 85 C is three times higher for the same drive at 0.7 V, 0 C
* (20 um would leak 47 nA), while 40 um at 0.3 um leaks 15 nA.
xswitch1   vddv    gate  vdd   vdd  sg13_lv_pmos  w=10u    l=0.3u   ; 37 mV droop at 100 uA, droop_ss.sp
xswitch2   vddv    gate  vdd   vdd  sg13_lv_pmos  w=10u    l=0.3u   ; 15 nA off with vddv at 0 V, standby_ff_bl1_ground.sp
xswitch3   vddv    gate  vdd   vdd  sg13_lv_pmos  w=10u    l=0.3u   ; vddv at 95% 48 ns after en at ss, path_ss_0.sp
xswitch4   vddv    gate  vdd   vdd  sg13_lv_pmos  w=10u    l=0.3u   ; 10 um is the widest device the kit allows

.ends header
