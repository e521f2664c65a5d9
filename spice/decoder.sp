* -----------------------------------------------------------------------------
* decoder.sp  Static 4-to-16 address decoder on vddv
* -----------------------------------------------------------------------------

* The predecode lines fall fast and rise slowly, so on a step that changes
* both groups no old line of one group is still high when a new line of the
* other rises, and no third word is selected. The row selects and the drivers
* alone give the new word line its lead over the old one. Every PMOS has its
* n-well on vdd.

* ---- Address input -----------------------------------------------------------
.subckt decoder_input a a_n a_buf vdd vddv vss
xn_invert  a_n    a     vss   vss  sg13_lv_nmos  w=0.30u  l=0.13u  ; select_ns 5.21 at ss, benches/decoder.sp
xp_invert  a_n    a     vddv  vdd  sg13_lv_pmos  w=0.50u  l=0.13u  ; P/N 1.7 for equal edges, select_ns 5.21 at ss, benches/decoder.sp
xn_buffer  a_buf  a_n   vss   vss  sg13_lv_nmos  w=0.30u  l=0.13u  ; select_ns 5.21 at ss, benches/decoder.sp
xp_buffer  a_buf  a_n   vddv  vdd  sg13_lv_pmos  w=0.50u  l=0.13u  ; P/N 1.7 for equal edges, select_ns 5.21 at ss, benches/decoder.sp
.ends decoder_input

* ---- Predecode line ----------------------------------------------------------
.subckt decoder_predecode a b y vdd vddv vss
xn_a       y_n    a     stack vss  sg13_lv_nmos  w=0.30u  l=0.13u  ; slow y rise, stray_ratio 0.905 at sf, benches/decoder.sp
xn_b       stack  b     vss   vss  sg13_lv_nmos  w=0.30u  l=0.13u  ; as xn_a
xp_a       y_n    a     vddv  vdd  sg13_lv_pmos  w=0.40u  l=0.13u  ; fast y fall, stray_ratio 0.905 at sf, benches/decoder.sp
xp_b       y_n    b     vddv  vdd  sg13_lv_pmos  w=0.40u  l=0.13u  ; as xp_a
xn_invert  y      y_n   vss   vss  sg13_lv_nmos  w=0.40u  l=0.13u  ; fast y fall, deselect_ns 8.56 at ss, benches/decoder.sp
xp_invert  y      y_n   vddv  vdd  sg13_lv_pmos  w=0.50u  l=0.13u  ; slow y rise, stray_ratio 0.905 at sf, benches/decoder.sp
.ends decoder_predecode

* ---- Gated predecode line ----------------------------------------------------
* The a3 a2 group also takes pg, so every line of the group is low and every
* row deselected while pg is low. pg is static during reads, so its NMOS sits
* at vss, away from the output.
.subckt decoder_predecode_gated a b pg y vdd vddv vss
xn_a       y_n    a     stack1 vss  sg13_lv_nmos  w=0.40u  l=0.13u  ; three in series, select_ns at ss, benches/decoder_block.sp
xn_b       stack1 b     stack2 vss  sg13_lv_nmos  w=0.40u  l=0.13u  ; as xn_a
xn_pg      stack2 pg    vss    vss  sg13_lv_nmos  w=0.40u  l=0.13u  ; as xn_a
xp_a       y_n    a     vddv   vdd  sg13_lv_pmos  w=0.40u  l=0.13u  ; fast y fall, stray_ratio at sf, benches/decoder.sp
xp_b       y_n    b     vddv   vdd  sg13_lv_pmos  w=0.40u  l=0.13u  ; as xp_a
xp_pg      y_n    pg    vddv   vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ; minimum, only pulls y_n up as pg falls
xn_invert  y      y_n   vss    vss  sg13_lv_nmos  w=0.40u  l=0.13u  ; as in decoder_predecode
xp_invert  y      y_n   vddv   vdd  sg13_lv_pmos  w=0.50u  l=0.13u  ; as in decoder_predecode
.ends decoder_predecode_gated

* ---- Row select --------------------------------------------------------------
.subckt decoder_select a b y_n vdd vddv vss
xn_a       y_n    a     stack vss  sg13_lv_nmos  w=0.80u  l=0.13u  ; select edge, select_ns 5.21 at ss, benches/decoder.sp
xn_b       stack  b     vss   vss  sg13_lv_nmos  w=0.80u  l=0.13u  ; as xn_a
xp_a       y_n    a     vddv  vdd  sg13_lv_pmos  w=0.15u  l=0.40u  ; long, slow deselect, overlap_ns 0.41 at ff, benches/decoder.sp
xp_b       y_n    b     vddv  vdd  sg13_lv_pmos  w=0.15u  l=0.40u  ; as xp_a
.ends decoder_select

* ---- Decoder -----------------------------------------------------------------
.subckt decoder a0 a1 a2 a3
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7
+ sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15
+ pg vdd vddv vss

* input inverters
xinput0     a0      a0_n    a0_buf          vdd vddv vss decoder_input
xinput1     a1      a1_n    a1_buf          vdd vddv vss decoder_input
xinput2     a2      a2_n    a2_buf          vdd vddv vss decoder_input
xinput3     a3      a3_n    a3_buf          vdd vddv vss decoder_input

* predecode a1 a0
xlow0       a0_n    a1_n    predecode_low0  vdd vddv vss decoder_predecode
xlow1       a0_buf  a1_n    predecode_low1  vdd vddv vss decoder_predecode
xlow2       a0_n    a1_buf  predecode_low2  vdd vddv vss decoder_predecode
xlow3       a0_buf  a1_buf  predecode_low3  vdd vddv vss decoder_predecode

* predecode a3 a2, gated by pg
xhigh0      a2_n    a3_n    pg  predecode_high0 vdd vddv vss decoder_predecode_gated
xhigh1      a2_buf  a3_n    pg  predecode_high1 vdd vddv vss decoder_predecode_gated
xhigh2      a2_n    a3_buf  pg  predecode_high2 vdd vddv vss decoder_predecode_gated
xhigh3      a2_buf  a3_buf  pg  predecode_high3 vdd vddv vss decoder_predecode_gated

* row selects
* The predecode wires are drawn (layout/draw_decoder.py), so their load now
* comes from the extracted layout rather than a 5 fF estimate a line.
xselect0    predecode_low0  predecode_high0  sel_n0   vdd vddv vss decoder_select
xselect1    predecode_low1  predecode_high0  sel_n1   vdd vddv vss decoder_select
xselect2    predecode_low2  predecode_high0  sel_n2   vdd vddv vss decoder_select
xselect3    predecode_low3  predecode_high0  sel_n3   vdd vddv vss decoder_select
xselect4    predecode_low0  predecode_high1  sel_n4   vdd vddv vss decoder_select
xselect5    predecode_low1  predecode_high1  sel_n5   vdd vddv vss decoder_select
xselect6    predecode_low2  predecode_high1  sel_n6   vdd vddv vss decoder_select
xselect7    predecode_low3  predecode_high1  sel_n7   vdd vddv vss decoder_select
xselect8    predecode_low0  predecode_high2  sel_n8   vdd vddv vss decoder_select
xselect9    predecode_low1  predecode_high2  sel_n9   vdd vddv vss decoder_select
xselect10   predecode_low2  predecode_high2  sel_n10  vdd vddv vss decoder_select
xselect11   predecode_low3  predecode_high2  sel_n11  vdd vddv vss decoder_select
xselect12   predecode_low0  predecode_high3  sel_n12  vdd vddv vss decoder_select
xselect13   predecode_low1  predecode_high3  sel_n13  vdd vddv vss decoder_select
xselect14   predecode_low2  predecode_high3  sel_n14  vdd vddv vss decoder_select
xselect15   predecode_low3  predecode_high3  sel_n15  vdd vddv vss decoder_select

.ends decoder
