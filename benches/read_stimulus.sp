* -----------------------------------------------------------------------------
* read_stimulus.sp  Generated read bench address and enable sources
* -----------------------------------------------------------------------------
* Written by `python3 -m bidrom.schedule` from bidrom/schedule.py and
* rom/code.hex. Do not edit.
.param stop_time=2.2700e-05

vsource_en source_en 0 pwl(
+ 0 0
+ 2.0000e-07 0
+ 2.0100e-07 {vdd}
+ 1.7200e-05 {vdd}
+ 1.7201e-05 0
+ 1.8000e-05 0
+ 1.8001e-05 {vdd}
+ 1.9000e-05 {vdd}
+ 1.9001e-05 0
+ 1.9800e-05 0
+ 1.9801e-05 {vdd}
+ 2.0800e-05 {vdd}
+ 2.0801e-05 0
+ 2.1600e-05 0
+ 2.1601e-05 {vdd}
+ )
vsource_a0 source_a0 0 pwl(
+ 0 0
+ 1.2000e-06 0
+ 1.2010e-06 {vdd}
+ 2.2000e-06 {vdd}
+ 2.2010e-06 0
+ 3.2000e-06 0
+ 3.2010e-06 {vdd}
+ 4.2000e-06 {vdd}
+ 4.2010e-06 0
+ 5.2000e-06 0
+ 5.2010e-06 {vdd}
+ 6.2000e-06 {vdd}
+ 6.2010e-06 0
+ 7.2000e-06 0
+ 7.2010e-06 {vdd}
+ 8.2000e-06 {vdd}
+ 8.2010e-06 0
+ 9.2000e-06 0
+ 9.2010e-06 {vdd}
+ 1.0200e-05 {vdd}
+ 1.0201e-05 0
+ 1.1200e-05 0
+ 1.1201e-05 {vdd}
+ 1.2200e-05 {vdd}
+ 1.2201e-05 0
+ 1.3200e-05 0
+ 1.3201e-05 {vdd}
+ 1.4200e-05 {vdd}
+ 1.4201e-05 0
+ 1.5200e-05 0
+ 1.5201e-05 {vdd}
+ 1.6200e-05 {vdd}
+ 1.6201e-05 0
+ 1.7500e-05 0
+ 1.7501e-05 {vdd}
+ 2.1100e-05 {vdd}
+ 2.1101e-05 0
+ )
vsource_a1 source_a1 0 pwl(
+ 0 0
+ 2.2000e-06 0
+ 2.2010e-06 {vdd}
+ 4.2000e-06 {vdd}
+ 4.2010e-06 0
+ 6.2000e-06 0
+ 6.2010e-06 {vdd}
+ 8.2000e-06 {vdd}
+ 8.2010e-06 0
+ 1.0200e-05 0
+ 1.0201e-05 {vdd}
+ 1.2200e-05 {vdd}
+ 1.2201e-05 0
+ 1.4200e-05 0
+ 1.4201e-05 {vdd}
+ 1.6200e-05 {vdd}
+ 1.6201e-05 0
+ 1.9300e-05 0
+ 1.9301e-05 {vdd}
+ 2.1100e-05 {vdd}
+ 2.1101e-05 0
+ )
vsource_a2 source_a2 0 pwl(
+ 0 0
+ 4.2000e-06 0
+ 4.2010e-06 {vdd}
+ 8.2000e-06 {vdd}
+ 8.2010e-06 0
+ 1.2200e-05 0
+ 1.2201e-05 {vdd}
+ 1.6200e-05 {vdd}
+ 1.6201e-05 0
+ 1.9300e-05 0
+ 1.9301e-05 {vdd}
+ 2.1100e-05 {vdd}
+ 2.1101e-05 0
+ )
vsource_a3 source_a3 0 pwl(
+ 0 0
+ 8.2000e-06 0
+ 8.2010e-06 {vdd}
+ 1.6200e-05 {vdd}
+ 1.6201e-05 0
+ 1.7500e-05 0
+ 1.7501e-05 {vdd}
+ 2.1100e-05 {vdd}
+ 2.1101e-05 0
+ )
