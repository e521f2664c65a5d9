* -----------------------------------------------------------------------------
* out_buffer.sp  Output buffers gated by power good on vddv
* -----------------------------------------------------------------------------

.subckt out_buffer en vddv bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11
+ bl12 bl13 bl14 bl15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ pg vdd vss

* Power good
* The NAND2 of en and vddv is skewed by a wide vddv PMOS against two stacked
* vddv NMOS, so pg rises between 0.54 and 0.69 of vdd over the five corners.
* With en low the en NMOS is off and the en PMOS holds good_n at vdd, so a
* floating vddv draws no current.
xgood_pen    good_n       en      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u   ; no load but the pg inverter, Vds 0 in standby
xgood_pvddv  good_n       vddv    vdd          vdd  sg13_lv_pmos  w=4u     l=0.13u   ; trip 0.54 vdd at fs, 0.69 at sf, pg_trip_dc_fs.sp, pg_trip_dc_sf.sp
xgood_nvddv1 good_n       vddv    good_stack1  vss  sg13_lv_nmos  w=0.15u  l=0.13u   ; one vddv NMOS gave 0.52 vdd at fs, tripdc_fs.sp
xgood_nvddv2 good_stack1  vddv    good_stack2  vss  sg13_lv_nmos  w=0.15u  l=0.13u   ; trip sigma 0.016 vdd over 40 samples, pg_trip_mc_fs.sp
xgood_nen    good_stack2  en      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u   ; 0.41 nA off at ff, standby_ff_bl1_high.sp

* Power-good inverter
xpg_p        pg           good_n  vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.35u   ; 0.19 nA off at ff, pg 6 ns after vddv at 95% at ss
xpg_n        pg           good_n  vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u   ; pg low 3.2 ns after en falls at ss, path_ss_0.sp

* Output slices
* With pg low the pg NMOS is off and the pg PMOS holds the NAND2 output at
* vdd, so q is 0 and a floating bl draws no current. The bl NMOS sits at the
* output because bl is the late input during a read.
xnand_pbl0   nand0        bl0     vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u   ; bl to q falling 2.0 ns at ss, path_ss_0.sp
xnand_ppg0   nand0        pg      vdd          vdd  sg13_lv_pmos  w=0.15u  l=0.13u   ; Vds 0 in standby, so minimum costs nothing
xnand_nbl0   nand0        bl0     stack0       vss  sg13_lv_nmos  w=0.15u  l=0.13u   ; bl to q rising 2.9 ns at ss, path_ss_0.sp
xnand_npg0   stack0       pg      vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u   ; 0.41 nA off at ff with bl high, standby_ff_bl1_high.sp
xinv_p0      q0           nand0   vdd          vdd  sg13_lv_pmos  w=0.3u   l=0.35u   ; 0.21 nA off at ff, standby_ff_bl1_high.sp
xinv_n0      q0           nand0   vss          vss  sg13_lv_nmos  w=0.15u  l=0.13u   ; on in standby, drives inv_1 plus 10 fF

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
