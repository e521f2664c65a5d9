* -----------------------------------------------------------------------------
* column_stimulus.sp  Generated column bench address sources and measures
* -----------------------------------------------------------------------------
* Written by `python3 -m bidrom.column` from bidrom/column.py. Do not edit.
* Droop step: word 15 to word 0, estimated worst on column 0 with 8 stack nodes joined.
.param stop_time=1.5000e-06

vsource_a0 source_a0 0 pwl(
+ 0 0
+ 3.0000e-07 0
+ 3.0100e-07 {vdd}
+ 6.0000e-07 {vdd}
+ 6.0100e-07 0
+ 9.0000e-07 0
+ 9.0100e-07 {vdd}
+ 1.2000e-06 {vdd}
+ 1.2010e-06 0
+ )
vsource_a1 source_a1 0 pwl(
+ 0 0
+ 9.0000e-07 0
+ 9.0100e-07 {vdd}
+ 1.2000e-06 {vdd}
+ 1.2010e-06 0
+ )
vsource_a2 source_a2 0 pwl(
+ 0 0
+ 9.0000e-07 0
+ 9.0100e-07 {vdd}
+ 1.2000e-06 {vdd}
+ 1.2010e-06 0
+ )
vsource_a3 source_a3 0 pwl(
+ 0 0
+ 9.0000e-07 0
+ 9.0100e-07 {vdd}
+ 1.2000e-06 {vdd}
+ 1.2010e-06 0
+ )

* Trip input ramps from vdd to 0 V after the power-up
vtrip trip_bit_line 0 pwl(0 {vdd} 3.0000e-07 {vdd} 1.5000e-06 0)

* Column 14 falls on word 1 and rises on word 0
.meas tran fall_bit_line trig v(wl1) val={vdd/2} fall=1 td=3.0000e-07 targ v(bl14) val={vdd/2} fall=1 td=3.0000e-07
.meas tran fall_overlap trig v(wl1) val={vdd/2} fall=1 td=3.0000e-07 targ v(wl0) val={vdd/2} rise=1 td=3.0000e-07
.meas tran rise_bit_line trig v(wl0) val={vdd/2} fall=1 td=6.0000e-07 targ v(bl14) val={vdd/2} rise=1 td=6.0000e-07
.meas tran rise_overlap trig v(wl0) val={vdd/2} fall=1 td=6.0000e-07 targ v(wl1) val={vdd/2} rise=1 td=6.0000e-07

* Columns 0, 1, 7, 14, 15 stay high from word 15 to word 0
.meas tran droop_low0 min v(bl0) from=1.2000e-06 to=1.5000e-06
.meas tran droop_low1 min v(bl1) from=1.2000e-06 to=1.5000e-06
.meas tran droop_low7 min v(bl7) from=1.2000e-06 to=1.5000e-06
.meas tran droop_low14 min v(bl14) from=1.2000e-06 to=1.5000e-06
.meas tran droop_low15 min v(bl15) from=1.2000e-06 to=1.5000e-06
.meas tran droop_select trig v(a0) val={vdd/2} cross=1 td=1.2000e-06 targ v(wl0) val={vdd/2} fall=1 td=1.2000e-06
.meas tran droop_overlap trig v(wl0) val={vdd/2} fall=1 td=1.2000e-06 targ v(wl15) val={vdd/2} rise=1 td=1.2000e-06

* Output NAND2 trip of the same columns, with pg high
.meas tran trip0 find v(trip_bit_line) when v(xtrip.nand0)={vdd/2} rise=1 td=3.0000e-07
.meas tran trip1 find v(trip_bit_line) when v(xtrip.nand1)={vdd/2} rise=1 td=3.0000e-07
.meas tran trip7 find v(trip_bit_line) when v(xtrip.nand7)={vdd/2} rise=1 td=3.0000e-07
.meas tran trip14 find v(trip_bit_line) when v(xtrip.nand14)={vdd/2} rise=1 td=3.0000e-07
.meas tran trip15 find v(trip_bit_line) when v(xtrip.nand15)={vdd/2} rise=1 td=3.0000e-07

* Figures
.meas tran fall_ns param='1e9*fall_bit_line'
.meas tran rise_ns param='1e9*rise_bit_line'
.meas tran droop_ratio param='min(min(min(min(droop_low0,droop_low1),droop_low7),droop_low14),droop_low15)/vdd'
.meas tran trip_ratio param='max(max(max(max(trip0,trip1),trip7),trip14),trip15)/vdd'
.meas tran overlap_ns param='1e9*min(min(fall_overlap,rise_overlap),droop_overlap)'

.save v(a0) v(a1) v(a2) v(a3) v(wl0) v(wl1) v(wl15) v(bl14) v(bl0) v(bl1) v(bl7) v(bl15) v(trip_bit_line) v(xtrip.nand0) v(xtrip.nand1) v(xtrip.nand7) v(xtrip.nand14) v(xtrip.nand15)
