* -----------------------------------------------------------------------------
* droop_stimulus.sp  Generated droop bench address sources and measures
* -----------------------------------------------------------------------------
* Written by `python3 -m bidrom.column` from bidrom/column.py. Do not edit.
* Droop step: word 15 to word 0, estimated worst on column 0 with 8 stack nodes joined.
* Supplies and en are high from the operating point on, which holds the old word.
.param awake=1
.param stop_time=3.0000e-08

vsource_a0 source_a0 0 pwl(
+ 0 {vdd}
+ 5.0000e-09 {vdd}
+ 6.0000e-09 0
+ )
vsource_a1 source_a1 0 pwl(
+ 0 {vdd}
+ 5.0000e-09 {vdd}
+ 6.0000e-09 0
+ )
vsource_a2 source_a2 0 pwl(
+ 0 {vdd}
+ 5.0000e-09 {vdd}
+ 6.0000e-09 0
+ )
vsource_a3 source_a3 0 pwl(
+ 0 {vdd}
+ 5.0000e-09 {vdd}
+ 6.0000e-09 0
+ )

* Columns 0, 1, 7, 14, 15 stay high from word 15 to word 0
.meas tran droop_low0 min v(bl0) from=5.0000e-09 to=3.0000e-08
.meas tran droop_low1 min v(bl1) from=5.0000e-09 to=3.0000e-08
.meas tran droop_low7 min v(bl7) from=5.0000e-09 to=3.0000e-08
.meas tran droop_low14 min v(bl14) from=5.0000e-09 to=3.0000e-08
.meas tran droop_low15 min v(bl15) from=5.0000e-09 to=3.0000e-08
.meas tran droop_select trig v(a0) val={vdd/2} cross=1 td=5.0000e-09 targ v(wl0) val={vdd/2} fall=1 td=5.0000e-09
.meas tran droop_overlap trig v(wl0) val={vdd/2} fall=1 td=5.0000e-09 targ v(wl15) val={vdd/2} rise=1 td=5.0000e-09

* Figures
.meas tran droop_ratio param='min(min(min(min(droop_low0,droop_low1),droop_low7),droop_low14),droop_low15)/vdd'
.meas tran overlap_ns param='1e9*droop_overlap'

.save v(a0) v(a1) v(a2) v(a3) v(wl0) v(wl15) v(bl0) v(bl1) v(bl7) v(bl14) v(bl15)
