* -----------------------------------------------------------------------------
* wake_stimulus.sp  Generated wake bench address and enable sources
* -----------------------------------------------------------------------------
* Written by `python3 -m bidrom.schedule` from bidrom/schedule.py and
* rom/code.hex. Do not edit.
.param stop_time={vdd < 0.75 ? 2.0500e-07 : 6.5000e-08}

vsource_en source_en 0 pwl(
+ 0 0
+ 5.0000e-09 0
+ 6.0000e-09 {vdd}
+ )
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
+ 0 0
+ 5.0000e-09 0
+ 6.0000e-09 {vdd}
+ )
vsource_a3 source_a3 0 pwl(
+ 0 {vdd}
+ 5.0000e-09 {vdd}
+ 6.0000e-09 0
+ )
