* -----------------------------------------------------------------------------
* array.sp  Bit-cell array, 16 NAND columns of 16 cells
* -----------------------------------------------------------------------------
* Generated from rom/code.hex by `python3 -m bidrom.arraygen`. Do not edit by
* hand, because the next run of the script overwrites it.

.subckt array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ vdd vddv vss

* Bit-cell sizes
* stack NMOS    w=0.7u   l=0.25u
*   Length 0.25u, because the threshold falls as the length grows in this
*   kit. The 15-present stack of column 14 carries on_current_ua 1.88 at
*   ss, 0.7 V, 85 C, worst of 40 (benches/stack.sp). Width 0.7u gives
*   fall_ns 7.36 for column 14 after word 0 has settled, worst of 40 at fs
*   (benches/column.sp), and energy_per_access_pj 0.187 at tt
*   (benches/read.sp).
* pull-up PMOS  w=0.6u   l=0.13u
*   At least 0.30u, so that a straight contacted p-active strip fits.
*   Widened from 0.3u for the charge-sharing droop from word 15 to word 0.
*   The worst of 40 at fs went from droop_ratio 0.471 to 0.869, against
*   trip_ratio 0.428 (benches/column.sp). The column margin falls to
*   on_off_ratio 124 at ff, 0.7 V, 85 C, worst of 40 (benches/stack.sp).
* tie NMOS      w=0.3u   l=0.13u
*   Only in a column with no present cell. It holds the bit line at vss,
*   where sixteen strapped cells alone would join it to vss by metal.

* Row 0 sits on vss. Stack node stackC_R is the drain of the present cell
* in row R of column C. Every row of every column has an NMOS and a PMOS
* on its word line, because the stack and the pull-ups are drawn as two
* unbroken active strips. A shorted cell has both with drain and source on
* one net, so it draws no current and layout versus schematic keeps it.
* Every PMOS has its n-well on vdd.

* column 0, rows 15 to 0 1100011111001001
xn0_0   stack0_0   wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_0   bl0        wl0   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn0_1   stack0_0   wl1   stack0_0   vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_1   vddv       wl1   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn0_2   stack0_0   wl2   stack0_0   vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_2   vddv       wl2   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn0_3   stack0_3   wl3   stack0_0   vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_3   bl0        wl3   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn0_4   stack0_3   wl4   stack0_3   vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_4   bl0        wl4   bl0        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn0_5   stack0_3   wl5   stack0_3   vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_5   bl0        wl5   bl0        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn0_6   stack0_6   wl6   stack0_3   vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_6   bl0        wl6   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn0_7   stack0_7   wl7   stack0_6   vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_7   bl0        wl7   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn0_8   stack0_8   wl8   stack0_7   vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_8   bl0        wl8   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn0_9   stack0_9   wl9   stack0_8   vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_9   bl0        wl9   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn0_10  stack0_10  wl10  stack0_9   vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_10  bl0        wl10  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn0_11  stack0_10  wl11  stack0_10  vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_11  vddv       wl11  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn0_12  stack0_10  wl12  stack0_10  vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_12  vddv       wl12  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn0_13  stack0_10  wl13  stack0_10  vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_13  vddv       wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn0_14  stack0_14  wl14  stack0_10  vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_14  bl0        wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn0_15  bl0        wl15  stack0_14  vss  sg13_lv_nmos w=0.7u l=0.25u
xp0_15  bl0        wl15  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u

* column 1, rows 15 to 0 1000010110100101
xn1_0   stack1_0   wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_0   bl1        wl0   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn1_1   stack1_0   wl1   stack1_0   vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_1   bl1        wl1   bl1        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn1_2   stack1_2   wl2   stack1_0   vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_2   bl1        wl2   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn1_3   stack1_2   wl3   stack1_2   vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_3   vddv       wl3   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn1_4   stack1_2   wl4   stack1_2   vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_4   vddv       wl4   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn1_5   stack1_5   wl5   stack1_2   vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_5   bl1        wl5   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn1_6   stack1_5   wl6   stack1_5   vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_6   bl1        wl6   bl1        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn1_7   stack1_7   wl7   stack1_5   vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_7   bl1        wl7   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn1_8   stack1_8   wl8   stack1_7   vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_8   bl1        wl8   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn1_9   stack1_8   wl9   stack1_8   vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_9   bl1        wl9   bl1        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn1_10  stack1_10  wl10  stack1_8   vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_10  bl1        wl10  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn1_11  stack1_10  wl11  stack1_10  vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_11  vddv       wl11  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn1_12  stack1_10  wl12  stack1_10  vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_12  vddv       wl12  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn1_13  stack1_10  wl13  stack1_10  vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_13  vddv       wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn1_14  stack1_10  wl14  stack1_10  vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_14  vddv       wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn1_15  bl1        wl15  stack1_10  vss  sg13_lv_nmos w=0.7u l=0.25u
xp1_15  bl1        wl15  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u

* column 2, rows 15 to 0 1110111000001100
xn2_0   vss        wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_0   vddv       wl0   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn2_1   vss        wl1   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_1   vddv       wl1   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn2_2   stack2_2   wl2   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_2   bl2        wl2   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn2_3   stack2_3   wl3   stack2_2   vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_3   bl2        wl3   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn2_4   stack2_3   wl4   stack2_3   vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_4   vddv       wl4   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn2_5   stack2_3   wl5   stack2_3   vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_5   vddv       wl5   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn2_6   stack2_3   wl6   stack2_3   vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_6   vddv       wl6   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn2_7   stack2_3   wl7   stack2_3   vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_7   vddv       wl7   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn2_8   stack2_3   wl8   stack2_3   vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_8   vddv       wl8   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn2_9   stack2_9   wl9   stack2_3   vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_9   bl2        wl9   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn2_10  stack2_10  wl10  stack2_9   vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_10  bl2        wl10  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn2_11  stack2_11  wl11  stack2_10  vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_11  bl2        wl11  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn2_12  stack2_11  wl12  stack2_11  vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_12  bl2        wl12  bl2        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn2_13  stack2_13  wl13  stack2_11  vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_13  bl2        wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn2_14  stack2_14  wl14  stack2_13  vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_14  bl2        wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn2_15  bl2        wl15  stack2_14  vss  sg13_lv_nmos w=0.7u l=0.25u
xp2_15  bl2        wl15  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u

* column 3, rows 15 to 0 0000001100100111
xn3_0   stack3_0   wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_0   bl3        wl0   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn3_1   stack3_1   wl1   stack3_0   vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_1   bl3        wl1   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn3_2   stack3_2   wl2   stack3_1   vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_2   bl3        wl2   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn3_3   stack3_2   wl3   stack3_2   vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_3   bl3        wl3   bl3        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn3_4   stack3_2   wl4   stack3_2   vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_4   bl3        wl4   bl3        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn3_5   stack3_5   wl5   stack3_2   vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_5   bl3        wl5   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn3_6   stack3_5   wl6   stack3_5   vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_6   vddv       wl6   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn3_7   stack3_5   wl7   stack3_5   vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_7   vddv       wl7   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn3_8   stack3_8   wl8   stack3_5   vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_8   bl3        wl8   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn3_9   bl3        wl9   stack3_8   vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_9   bl3        wl9   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn3_10  bl3        wl10  bl3        vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_10  vddv       wl10  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn3_11  bl3        wl11  bl3        vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_11  vddv       wl11  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn3_12  bl3        wl12  bl3        vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_12  vddv       wl12  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn3_13  bl3        wl13  bl3        vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_13  vddv       wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn3_14  bl3        wl14  bl3        vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_14  vddv       wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn3_15  bl3        wl15  bl3        vss  sg13_lv_nmos w=0.7u l=0.25u
xp3_15  vddv       wl15  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u

* column 4, rows 15 to 0 0001101111100101
xn4_0   stack4_0   wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_0   bl4        wl0   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn4_1   stack4_0   wl1   stack4_0   vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_1   vddv       wl1   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn4_2   stack4_2   wl2   stack4_0   vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_2   bl4        wl2   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn4_3   stack4_2   wl3   stack4_2   vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_3   bl4        wl3   bl4        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn4_4   stack4_2   wl4   stack4_2   vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_4   bl4        wl4   bl4        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn4_5   stack4_5   wl5   stack4_2   vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_5   bl4        wl5   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn4_6   stack4_6   wl6   stack4_5   vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_6   bl4        wl6   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn4_7   stack4_7   wl7   stack4_6   vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_7   bl4        wl7   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn4_8   stack4_8   wl8   stack4_7   vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_8   bl4        wl8   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn4_9   stack4_9   wl9   stack4_8   vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_9   bl4        wl9   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn4_10  stack4_9   wl10  stack4_9   vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_10  vddv       wl10  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn4_11  stack4_11  wl11  stack4_9   vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_11  bl4        wl11  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn4_12  bl4        wl12  stack4_11  vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_12  bl4        wl12  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn4_13  bl4        wl13  bl4        vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_13  vddv       wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn4_14  bl4        wl14  bl4        vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_14  vddv       wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn4_15  bl4        wl15  bl4        vss  sg13_lv_nmos w=0.7u l=0.25u
xp4_15  vddv       wl15  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u

* column 5, rows 15 to 0 0110101010010111
xn5_0   stack5_0   wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_0   bl5        wl0   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn5_1   stack5_1   wl1   stack5_0   vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_1   bl5        wl1   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn5_2   stack5_2   wl2   stack5_1   vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_2   bl5        wl2   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn5_3   stack5_2   wl3   stack5_2   vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_3   vddv       wl3   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn5_4   stack5_4   wl4   stack5_2   vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_4   bl5        wl4   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn5_5   stack5_4   wl5   stack5_4   vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_5   bl5        wl5   bl5        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn5_6   stack5_4   wl6   stack5_4   vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_6   bl5        wl6   bl5        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn5_7   stack5_7   wl7   stack5_4   vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_7   bl5        wl7   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn5_8   stack5_7   wl8   stack5_7   vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_8   vddv       wl8   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn5_9   stack5_9   wl9   stack5_7   vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_9   bl5        wl9   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn5_10  stack5_9   wl10  stack5_9   vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_10  bl5        wl10  bl5        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn5_11  stack5_11  wl11  stack5_9   vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_11  bl5        wl11  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn5_12  stack5_11  wl12  stack5_11  vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_12  vddv       wl12  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn5_13  stack5_13  wl13  stack5_11  vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_13  bl5        wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn5_14  bl5        wl14  stack5_13  vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_14  bl5        wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn5_15  bl5        wl15  bl5        vss  sg13_lv_nmos w=0.7u l=0.25u
xp5_15  vddv       wl15  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u

* column 6, rows 15 to 0 0011001011010100
xn6_0   vss        wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_0   bl6        wl0   bl6        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn6_1   vss        wl1   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_1   bl6        wl1   bl6        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn6_2   stack6_2   wl2   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_2   bl6        wl2   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn6_3   stack6_2   wl3   stack6_2   vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_3   vddv       wl3   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn6_4   stack6_4   wl4   stack6_2   vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_4   bl6        wl4   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn6_5   stack6_4   wl5   stack6_4   vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_5   bl6        wl5   bl6        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn6_6   stack6_6   wl6   stack6_4   vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_6   bl6        wl6   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn6_7   stack6_7   wl7   stack6_6   vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_7   bl6        wl7   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn6_8   stack6_7   wl8   stack6_7   vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_8   bl6        wl8   bl6        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn6_9   stack6_9   wl9   stack6_7   vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_9   bl6        wl9   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn6_10  stack6_9   wl10  stack6_9   vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_10  vddv       wl10  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn6_11  stack6_9   wl11  stack6_9   vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_11  vddv       wl11  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn6_12  stack6_12  wl12  stack6_9   vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_12  bl6        wl12  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn6_13  bl6        wl13  stack6_12  vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_13  bl6        wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn6_14  bl6        wl14  bl6        vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_14  vddv       wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn6_15  bl6        wl15  bl6        vss  sg13_lv_nmos w=0.7u l=0.25u
xp6_15  vddv       wl15  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u

* column 7, rows 15 to 0 1100110101101001
xn7_0   stack7_0   wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_0   bl7        wl0   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn7_1   stack7_0   wl1   stack7_0   vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_1   vddv       wl1   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn7_2   stack7_0   wl2   stack7_0   vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_2   vddv       wl2   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn7_3   stack7_3   wl3   stack7_0   vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_3   bl7        wl3   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn7_4   stack7_3   wl4   stack7_3   vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_4   bl7        wl4   bl7        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn7_5   stack7_5   wl5   stack7_3   vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_5   bl7        wl5   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn7_6   stack7_6   wl6   stack7_5   vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_6   bl7        wl6   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn7_7   stack7_6   wl7   stack7_6   vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_7   bl7        wl7   bl7        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn7_8   stack7_8   wl8   stack7_6   vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_8   bl7        wl8   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn7_9   stack7_8   wl9   stack7_8   vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_9   vddv       wl9   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn7_10  stack7_10  wl10  stack7_8   vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_10  bl7        wl10  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn7_11  stack7_11  wl11  stack7_10  vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_11  bl7        wl11  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn7_12  stack7_11  wl12  stack7_11  vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_12  vddv       wl12  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn7_13  stack7_11  wl13  stack7_11  vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_13  vddv       wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn7_14  stack7_14  wl14  stack7_11  vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_14  bl7        wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn7_15  bl7        wl15  stack7_14  vss  sg13_lv_nmos w=0.7u l=0.25u
xp7_15  bl7        wl15  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u

* column 8, rows 15 to 0 1110010000100010
xn8_0   vss        wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_0   vddv       wl0   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn8_1   stack8_1   wl1   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_1   bl8        wl1   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn8_2   stack8_1   wl2   stack8_1   vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_2   bl8        wl2   bl8        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn8_3   stack8_1   wl3   stack8_1   vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_3   bl8        wl3   bl8        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn8_4   stack8_1   wl4   stack8_1   vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_4   bl8        wl4   bl8        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn8_5   stack8_5   wl5   stack8_1   vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_5   bl8        wl5   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn8_6   stack8_5   wl6   stack8_5   vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_6   vddv       wl6   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn8_7   stack8_5   wl7   stack8_5   vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_7   vddv       wl7   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn8_8   stack8_5   wl8   stack8_5   vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_8   vddv       wl8   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn8_9   stack8_5   wl9   stack8_5   vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_9   vddv       wl9   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn8_10  stack8_10  wl10  stack8_5   vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_10  bl8        wl10  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn8_11  stack8_10  wl11  stack8_10  vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_11  bl8        wl11  bl8        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn8_12  stack8_10  wl12  stack8_10  vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_12  bl8        wl12  bl8        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn8_13  stack8_13  wl13  stack8_10  vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_13  bl8        wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn8_14  stack8_14  wl14  stack8_13  vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_14  bl8        wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn8_15  bl8        wl15  stack8_14  vss  sg13_lv_nmos w=0.7u l=0.25u
xp8_15  bl8        wl15  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u

* column 9, rows 15 to 0 0011111111101011
xn9_0   stack9_0   wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_0   bl9        wl0   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn9_1   stack9_1   wl1   stack9_0   vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_1   bl9        wl1   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn9_2   stack9_1   wl2   stack9_1   vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_2   vddv       wl2   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn9_3   stack9_3   wl3   stack9_1   vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_3   bl9        wl3   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn9_4   stack9_3   wl4   stack9_3   vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_4   bl9        wl4   bl9        vdd  sg13_lv_pmos w=0.6u l=0.13u
xn9_5   stack9_5   wl5   stack9_3   vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_5   bl9        wl5   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn9_6   stack9_6   wl6   stack9_5   vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_6   bl9        wl6   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn9_7   stack9_7   wl7   stack9_6   vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_7   bl9        wl7   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn9_8   stack9_8   wl8   stack9_7   vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_8   bl9        wl8   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn9_9   stack9_9   wl9   stack9_8   vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_9   bl9        wl9   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn9_10  stack9_10  wl10  stack9_9   vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_10  bl9        wl10  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn9_11  stack9_11  wl11  stack9_10  vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_11  bl9        wl11  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn9_12  stack9_12  wl12  stack9_11  vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_12  bl9        wl12  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn9_13  bl9        wl13  stack9_12  vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_13  bl9        wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn9_14  bl9        wl14  bl9        vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_14  vddv       wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn9_15  bl9        wl15  bl9        vss  sg13_lv_nmos w=0.7u l=0.25u
xp9_15  vddv       wl15  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u

* column 10, rows 15 to 0 0001011101010000
xn10_0   vss        wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_0   vddv       wl0   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn10_1   vss        wl1   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_1   vddv       wl1   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn10_2   vss        wl2   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_2   vddv       wl2   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn10_3   vss        wl3   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_3   vddv       wl3   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn10_4   stack10_4  wl4   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_4   bl10       wl4   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn10_5   stack10_4  wl5   stack10_4  vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_5   bl10       wl5   bl10       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn10_6   stack10_6  wl6   stack10_4  vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_6   bl10       wl6   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn10_7   stack10_6  wl7   stack10_6  vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_7   vddv       wl7   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn10_8   stack10_8  wl8   stack10_6  vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_8   bl10       wl8   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn10_9   stack10_9  wl9   stack10_8  vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_9   bl10       wl9   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn10_10  stack10_10 wl10  stack10_9  vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_10  bl10       wl10  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn10_11  stack10_10 wl11  stack10_10 vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_11  bl10       wl11  bl10       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn10_12  bl10       wl12  stack10_10 vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_12  bl10       wl12  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn10_13  bl10       wl13  bl10       vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_13  vddv       wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn10_14  bl10       wl14  bl10       vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_14  vddv       wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn10_15  bl10       wl15  bl10       vss  sg13_lv_nmos w=0.7u l=0.25u
xp10_15  vddv       wl15  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u

* column 11, rows 15 to 0 0101100001001001
xn11_0   stack11_0  wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_0   bl11       wl0   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn11_1   stack11_0  wl1   stack11_0  vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_1   vddv       wl1   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn11_2   stack11_0  wl2   stack11_0  vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_2   vddv       wl2   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn11_3   stack11_3  wl3   stack11_0  vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_3   bl11       wl3   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn11_4   stack11_3  wl4   stack11_3  vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_4   bl11       wl4   bl11       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn11_5   stack11_3  wl5   stack11_3  vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_5   bl11       wl5   bl11       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn11_6   stack11_6  wl6   stack11_3  vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_6   bl11       wl6   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn11_7   stack11_6  wl7   stack11_6  vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_7   vddv       wl7   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn11_8   stack11_6  wl8   stack11_6  vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_8   vddv       wl8   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn11_9   stack11_6  wl9   stack11_6  vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_9   vddv       wl9   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn11_10  stack11_6  wl10  stack11_6  vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_10  vddv       wl10  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn11_11  stack11_11 wl11  stack11_6  vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_11  bl11       wl11  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn11_12  stack11_12 wl12  stack11_11 vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_12  bl11       wl12  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn11_13  stack11_12 wl13  stack11_12 vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_13  vddv       wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn11_14  bl11       wl14  stack11_12 vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_14  bl11       wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn11_15  bl11       wl15  bl11       vss  sg13_lv_nmos w=0.7u l=0.25u
xp11_15  bl11       wl15  bl11       vdd  sg13_lv_pmos w=0.6u l=0.13u

* column 12, rows 15 to 0 1001000010000000
xn12_0   vss        wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_0   vddv       wl0   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn12_1   vss        wl1   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_1   vddv       wl1   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn12_2   vss        wl2   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_2   vddv       wl2   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn12_3   vss        wl3   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_3   vddv       wl3   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn12_4   vss        wl4   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_4   vddv       wl4   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn12_5   vss        wl5   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_5   vddv       wl5   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn12_6   vss        wl6   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_6   vddv       wl6   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn12_7   stack12_7  wl7   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_7   bl12       wl7   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn12_8   stack12_7  wl8   stack12_7  vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_8   bl12       wl8   bl12       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn12_9   stack12_7  wl9   stack12_7  vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_9   bl12       wl9   bl12       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn12_10  stack12_7  wl10  stack12_7  vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_10  bl12       wl10  bl12       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn12_11  stack12_7  wl11  stack12_7  vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_11  bl12       wl11  bl12       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn12_12  stack12_12 wl12  stack12_7  vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_12  bl12       wl12  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn12_13  stack12_12 wl13  stack12_12 vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_13  vddv       wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn12_14  stack12_12 wl14  stack12_12 vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_14  vddv       wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn12_15  bl12       wl15  stack12_12 vss  sg13_lv_nmos w=0.7u l=0.25u
xp12_15  bl12       wl15  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u

* column 13, rows 15 to 0 0111000011101111
xn13_0   stack13_0  wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_0   bl13       wl0   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn13_1   stack13_1  wl1   stack13_0  vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_1   bl13       wl1   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn13_2   stack13_2  wl2   stack13_1  vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_2   bl13       wl2   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn13_3   stack13_3  wl3   stack13_2  vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_3   bl13       wl3   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn13_4   stack13_3  wl4   stack13_3  vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_4   bl13       wl4   bl13       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn13_5   stack13_5  wl5   stack13_3  vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_5   bl13       wl5   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn13_6   stack13_6  wl6   stack13_5  vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_6   bl13       wl6   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn13_7   stack13_7  wl7   stack13_6  vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_7   bl13       wl7   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn13_8   stack13_7  wl8   stack13_7  vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_8   vddv       wl8   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn13_9   stack13_7  wl9   stack13_7  vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_9   vddv       wl9   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn13_10  stack13_7  wl10  stack13_7  vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_10  vddv       wl10  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn13_11  stack13_7  wl11  stack13_7  vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_11  vddv       wl11  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn13_12  stack13_12 wl12  stack13_7  vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_12  bl13       wl12  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn13_13  stack13_13 wl13  stack13_12 vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_13  bl13       wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn13_14  bl13       wl14  stack13_13 vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_14  bl13       wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn13_15  bl13       wl15  bl13       vss  sg13_lv_nmos w=0.7u l=0.25u
xp13_15  bl13       wl15  bl13       vdd  sg13_lv_pmos w=0.6u l=0.13u

* column 14, rows 15 to 0 1111111111111101
xn14_0   stack14_0  wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_0   bl14       wl0   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn14_1   stack14_0  wl1   stack14_0  vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_1   vddv       wl1   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn14_2   stack14_2  wl2   stack14_0  vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_2   bl14       wl2   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn14_3   stack14_3  wl3   stack14_2  vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_3   bl14       wl3   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn14_4   stack14_4  wl4   stack14_3  vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_4   bl14       wl4   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn14_5   stack14_5  wl5   stack14_4  vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_5   bl14       wl5   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn14_6   stack14_6  wl6   stack14_5  vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_6   bl14       wl6   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn14_7   stack14_7  wl7   stack14_6  vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_7   bl14       wl7   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn14_8   stack14_8  wl8   stack14_7  vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_8   bl14       wl8   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn14_9   stack14_9  wl9   stack14_8  vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_9   bl14       wl9   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn14_10  stack14_10 wl10  stack14_9  vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_10  bl14       wl10  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn14_11  stack14_11 wl11  stack14_10 vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_11  bl14       wl11  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn14_12  stack14_12 wl12  stack14_11 vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_12  bl14       wl12  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn14_13  stack14_13 wl13  stack14_12 vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_13  bl14       wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn14_14  stack14_14 wl14  stack14_13 vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_14  bl14       wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn14_15  bl14       wl15  stack14_14 vss  sg13_lv_nmos w=0.7u l=0.25u
xp14_15  bl14       wl15  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u

* column 15, rows 15 to 0 1111111111111111
xn15_0   stack15_0  wl0   vss        vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_0   bl15       wl0   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn15_1   stack15_1  wl1   stack15_0  vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_1   bl15       wl1   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn15_2   stack15_2  wl2   stack15_1  vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_2   bl15       wl2   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn15_3   stack15_3  wl3   stack15_2  vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_3   bl15       wl3   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn15_4   stack15_4  wl4   stack15_3  vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_4   bl15       wl4   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn15_5   stack15_5  wl5   stack15_4  vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_5   bl15       wl5   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn15_6   stack15_6  wl6   stack15_5  vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_6   bl15       wl6   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn15_7   stack15_7  wl7   stack15_6  vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_7   bl15       wl7   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn15_8   stack15_8  wl8   stack15_7  vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_8   bl15       wl8   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn15_9   stack15_9  wl9   stack15_8  vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_9   bl15       wl9   vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn15_10  stack15_10 wl10  stack15_9  vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_10  bl15       wl10  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn15_11  stack15_11 wl11  stack15_10 vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_11  bl15       wl11  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn15_12  stack15_12 wl12  stack15_11 vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_12  bl15       wl12  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn15_13  stack15_13 wl13  stack15_12 vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_13  bl15       wl13  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn15_14  stack15_14 wl14  stack15_13 vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_14  bl15       wl14  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u
xn15_15  bl15       wl15  stack15_14 vss  sg13_lv_nmos w=0.7u l=0.25u
xp15_15  bl15       wl15  vddv       vdd  sg13_lv_pmos w=0.6u l=0.13u

.ends array
