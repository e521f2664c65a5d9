* -----------------------------------------------------------------------------
* out_buffer.sp  Output buffers gated by power good on vddv
* -----------------------------------------------------------------------------

.subckt out_buffer en vddv bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11
+ bl12 bl13 bl14 bl15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ pg vdd vss

* Power good
* The NAND2 of en and vddv is skewed by a wide vddv PMOS against two stacked
* vddv NMOS, so pg rises between 0.57 (fs) and 0.69 (ss) of vdd over the five
* corners of the out_buffer bench. The vddv PMOS was cut from 4 um to 2.5 um,
* because at 4 um the worst of 40 samples at sf reached 0.742 of vdd against
* a ceiling of 0.75.
* With en low the en NMOS is off and the en PMOS holds good_n at vdd, so a
* floating vddv draws no current.
xgood_pen    good_n       en      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u   ; minimum, pg_ns 39.2 at ss, header bench
xgood_pvddv  good_n       vddv    vdd          vdd  sg13_lv_pmos  w=2.5u   l=0.13u   ; pg_trip_ratio 0.717 at sf, 0.547 at fs, worst of 40, extracted, pg_trip bench
xgood_nvddv1 good_n       vddv    good_stack1  vss  sg13_lv_nmos  w=0.15u  l=0.13u   ; pg_trip_ratio 0.573 at fs, out_buffer bench
xgood_nvddv2 good_stack1  vddv    good_stack2  vss  sg13_lv_nmos  w=0.15u  l=0.13u   ; pg_trip_ratio sigma 0.014 at fs over 40 samples, out_buffer bench
xgood_nen    good_stack2  en      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u   ; standby_na 10.5 at ff, out_buffer bench

* Power-good inverter
* pg also drives the a3 a2 predecoders and the holding and release PMOS on the
* far side of the macro. Its PMOS is narrow and long so that pg rises about
* 2 ns after the trip at tt. On a wake the word lines still lag vddv when it
* passes the trip, and with a 0.3u/0.13u PMOS one of 80 mismatch samples let
* a 0 output reach 0.66 of vdd at tt.
xpg_p        pg           good_n  vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.35u   ; zero_level_ratio 0.00055 at tt, worst of 40, extracted, wake bench
xpg_n        pg           good_n  vss          vss  sg13_lv_nmos  w=0.3u   l=0.13u   ; pg fall deselects every row, clamp_delay_ns at ss, out_buffer bench

* Output slices
* With pg low the pg NMOS is off and the pg PMOS holds the NAND2 output at
* vdd, so q is 0 and a floating bl draws no current. The bl NMOS sits at the
* output because bl is the late input during a read.
xnand_pbl0   nand0        bl0     vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u   ; bl_q_fall_ns 1.9 at ss, out_buffer bench
xnand_ppg0   nand0        pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u   ; clamp_delay_ns 7.7 at ss, out_buffer bench
xnand_nbl0   nand0        bl0     stack0       vss  sg13_lv_nmos  w=0.15u  l=0.13u   ; bl_q_rise_ns 2.7 at ss, out_buffer bench
xnand_npg0   stack0       pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u   ; standby_na 10.5 at ff with bl high, out_buffer bench
xinv_p0      q0           nand0   vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u   ; long for leakage, bl_q_rise_ns 2.7 at ss, out_buffer bench
xinv_n0      q0           nand0   vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u   ; into inv_1 and 10 fF, bl_q_fall_ns 1.9 at ss, out_buffer bench

* Slices 1 to 15, sized as slice 0
xnand_pbl1   nand1        bl1     vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_ppg1   nand1        pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_nbl1   nand1        bl1     stack1       vss  sg13_lv_nmos  w=0.15u  l=0.13u
xnand_npg1   stack1       pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u
xinv_p1      q1           nand1   vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u
xinv_n1      q1           nand1   vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u

xnand_pbl2   nand2        bl2     vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_ppg2   nand2        pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_nbl2   nand2        bl2     stack2       vss  sg13_lv_nmos  w=0.15u  l=0.13u
xnand_npg2   stack2       pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u
xinv_p2      q2           nand2   vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u
xinv_n2      q2           nand2   vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u

xnand_pbl3   nand3        bl3     vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_ppg3   nand3        pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_nbl3   nand3        bl3     stack3       vss  sg13_lv_nmos  w=0.15u  l=0.13u
xnand_npg3   stack3       pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u
xinv_p3      q3           nand3   vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u
xinv_n3      q3           nand3   vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u

xnand_pbl4   nand4        bl4     vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_ppg4   nand4        pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_nbl4   nand4        bl4     stack4       vss  sg13_lv_nmos  w=0.15u  l=0.13u
xnand_npg4   stack4       pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u
xinv_p4      q4           nand4   vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u
xinv_n4      q4           nand4   vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u

xnand_pbl5   nand5        bl5     vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_ppg5   nand5        pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_nbl5   nand5        bl5     stack5       vss  sg13_lv_nmos  w=0.15u  l=0.13u
xnand_npg5   stack5       pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u
xinv_p5      q5           nand5   vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u
xinv_n5      q5           nand5   vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u

xnand_pbl6   nand6        bl6     vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_ppg6   nand6        pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_nbl6   nand6        bl6     stack6       vss  sg13_lv_nmos  w=0.15u  l=0.13u
xnand_npg6   stack6       pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u
xinv_p6      q6           nand6   vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u
xinv_n6      q6           nand6   vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u

xnand_pbl7   nand7        bl7     vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_ppg7   nand7        pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_nbl7   nand7        bl7     stack7       vss  sg13_lv_nmos  w=0.15u  l=0.13u
xnand_npg7   stack7       pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u
xinv_p7      q7           nand7   vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u
xinv_n7      q7           nand7   vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u

xnand_pbl8   nand8        bl8     vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_ppg8   nand8        pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_nbl8   nand8        bl8     stack8       vss  sg13_lv_nmos  w=0.15u  l=0.13u
xnand_npg8   stack8       pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u
xinv_p8      q8           nand8   vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u
xinv_n8      q8           nand8   vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u

xnand_pbl9   nand9        bl9     vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_ppg9   nand9        pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_nbl9   nand9        bl9     stack9       vss  sg13_lv_nmos  w=0.15u  l=0.13u
xnand_npg9   stack9       pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u
xinv_p9      q9           nand9   vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u
xinv_n9      q9           nand9   vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u

xnand_pbl10  nand10       bl10    vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_ppg10  nand10       pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_nbl10  nand10       bl10    stack10      vss  sg13_lv_nmos  w=0.15u  l=0.13u
xnand_npg10  stack10      pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u
xinv_p10     q10          nand10  vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u
xinv_n10     q10          nand10  vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u

xnand_pbl11  nand11       bl11    vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_ppg11  nand11       pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_nbl11  nand11       bl11    stack11      vss  sg13_lv_nmos  w=0.15u  l=0.13u
xnand_npg11  stack11      pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u
xinv_p11     q11          nand11  vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u
xinv_n11     q11          nand11  vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u

xnand_pbl12  nand12       bl12    vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_ppg12  nand12       pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_nbl12  nand12       bl12    stack12      vss  sg13_lv_nmos  w=0.15u  l=0.13u
xnand_npg12  stack12      pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u
xinv_p12     q12          nand12  vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u
xinv_n12     q12          nand12  vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u

xnand_pbl13  nand13       bl13    vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_ppg13  nand13       pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_nbl13  nand13       bl13    stack13      vss  sg13_lv_nmos  w=0.15u  l=0.13u
xnand_npg13  stack13      pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u
xinv_p13     q13          nand13  vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u
xinv_n13     q13          nand13  vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u

xnand_pbl14  nand14       bl14    vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_ppg14  nand14       pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_nbl14  nand14       bl14    stack14      vss  sg13_lv_nmos  w=0.15u  l=0.13u
xnand_npg14  stack14      pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u
xinv_p14     q14          nand14  vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u
xinv_n14     q14          nand14  vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u

xnand_pbl15  nand15       bl15    vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_ppg15  nand15       pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xnand_nbl15  nand15       bl15    stack15      vss  sg13_lv_nmos  w=0.15u  l=0.13u
xnand_npg15  stack15      pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u
xinv_p15     q15          nand15  vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u
xinv_n15     q15          nand15  vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u

.ends out_buffer
