* -----------------------------------------------------------------------------
* access_stimulus.sp  Generated access bench address and enable sources
* -----------------------------------------------------------------------------
* Written by `python3 -m bidrom.schedule` from bidrom/schedule.py and
* rom/code.hex. Do not edit.
.param stop_time=4.6200e-05

vsource_en source_en 0 pwl(
+ 0 {vdd}
+ )
vsource_a0 source_a0 0 pwl(
+ 0 0
+ 1.0000e-07 0
+ 1.0100e-07 {vdd}
+ 1.1000e-06 {vdd}
+ 1.1010e-06 0
+ 2.1000e-06 0
+ 2.1010e-06 {vdd}
+ 3.1000e-06 {vdd}
+ 3.1010e-06 0
+ 4.1000e-06 0
+ 4.1010e-06 {vdd}
+ 5.1000e-06 {vdd}
+ 5.1010e-06 0
+ 7.1000e-06 0
+ 7.1010e-06 {vdd}
+ 8.1000e-06 {vdd}
+ 8.1010e-06 0
+ 1.0100e-05 0
+ 1.0101e-05 {vdd}
+ 1.1100e-05 {vdd}
+ 1.1101e-05 0
+ 1.2100e-05 0
+ 1.2101e-05 {vdd}
+ 1.3100e-05 {vdd}
+ 1.3101e-05 0
+ 1.5100e-05 0
+ 1.5101e-05 {vdd}
+ 1.6100e-05 {vdd}
+ 1.6101e-05 0
+ 1.8100e-05 0
+ 1.8101e-05 {vdd}
+ 1.9100e-05 {vdd}
+ 1.9101e-05 0
+ 2.0100e-05 0
+ 2.0101e-05 {vdd}
+ 2.1100e-05 {vdd}
+ 2.1101e-05 0
+ 2.3100e-05 0
+ 2.3101e-05 {vdd}
+ 2.4100e-05 {vdd}
+ 2.4101e-05 0
+ 2.6100e-05 0
+ 2.6101e-05 {vdd}
+ 2.7100e-05 {vdd}
+ 2.7101e-05 0
+ 2.8100e-05 0
+ 2.8101e-05 {vdd}
+ 2.9100e-05 {vdd}
+ 2.9101e-05 0
+ 3.2100e-05 0
+ 3.2101e-05 {vdd}
+ 3.3100e-05 {vdd}
+ 3.3101e-05 0
+ 3.6100e-05 0
+ 3.6101e-05 {vdd}
+ 3.7100e-05 {vdd}
+ 3.7101e-05 0
+ 4.0100e-05 0
+ 4.0101e-05 {vdd}
+ 4.1100e-05 {vdd}
+ 4.1101e-05 0
+ 4.4100e-05 0
+ 4.4101e-05 {vdd}
+ 4.5100e-05 {vdd}
+ 4.5101e-05 0
+ )
vsource_a1 source_a1 0 pwl(
+ 0 0
+ 1.1000e-06 0
+ 1.1010e-06 {vdd}
+ 2.1000e-06 {vdd}
+ 2.1010e-06 0
+ 6.1000e-06 0
+ 6.1010e-06 {vdd}
+ 7.1000e-06 {vdd}
+ 7.1010e-06 0
+ 8.1000e-06 0
+ 8.1010e-06 {vdd}
+ 9.1000e-06 {vdd}
+ 9.1010e-06 0
+ 1.0100e-05 0
+ 1.0101e-05 {vdd}
+ 1.1100e-05 {vdd}
+ 1.1101e-05 0
+ 1.2100e-05 0
+ 1.2101e-05 {vdd}
+ 1.3100e-05 {vdd}
+ 1.3101e-05 0
+ 1.5100e-05 0
+ 1.5101e-05 {vdd}
+ 1.6100e-05 {vdd}
+ 1.6101e-05 0
+ 1.9100e-05 0
+ 1.9101e-05 {vdd}
+ 2.0100e-05 {vdd}
+ 2.0101e-05 0
+ 2.2100e-05 0
+ 2.2101e-05 {vdd}
+ 2.3100e-05 {vdd}
+ 2.3101e-05 0
+ 2.4100e-05 0
+ 2.4101e-05 {vdd}
+ 2.5100e-05 {vdd}
+ 2.5101e-05 0
+ 2.6100e-05 0
+ 2.6101e-05 {vdd}
+ 2.7100e-05 {vdd}
+ 2.7101e-05 0
+ 2.8100e-05 0
+ 2.8101e-05 {vdd}
+ 2.9100e-05 {vdd}
+ 2.9101e-05 0
+ 3.4100e-05 0
+ 3.4101e-05 {vdd}
+ 3.5100e-05 {vdd}
+ 3.5101e-05 0
+ 3.6100e-05 0
+ 3.6101e-05 {vdd}
+ 3.7100e-05 {vdd}
+ 3.7101e-05 0
+ 4.2100e-05 0
+ 4.2101e-05 {vdd}
+ 4.3100e-05 {vdd}
+ 4.3101e-05 0
+ 4.4100e-05 0
+ 4.4101e-05 {vdd}
+ 4.5100e-05 {vdd}
+ 4.5101e-05 0
+ )
vsource_a2 source_a2 0 pwl(
+ 0 0
+ 1.1000e-06 0
+ 1.1010e-06 {vdd}
+ 2.1000e-06 {vdd}
+ 2.1010e-06 0
+ 7.1000e-06 0
+ 7.1010e-06 {vdd}
+ 8.1000e-06 {vdd}
+ 8.1010e-06 0
+ 1.1100e-05 0
+ 1.1101e-05 {vdd}
+ 1.2100e-05 {vdd}
+ 1.2101e-05 0
+ 1.4100e-05 0
+ 1.4101e-05 {vdd}
+ 1.5100e-05 {vdd}
+ 1.5101e-05 0
+ 1.6100e-05 0
+ 1.6101e-05 {vdd}
+ 1.7100e-05 {vdd}
+ 1.7101e-05 0
+ 1.8100e-05 0
+ 1.8101e-05 {vdd}
+ 1.9100e-05 {vdd}
+ 1.9101e-05 0
+ 2.0100e-05 0
+ 2.0101e-05 {vdd}
+ 2.1100e-05 {vdd}
+ 2.1101e-05 0
+ 2.2100e-05 0
+ 2.2101e-05 {vdd}
+ 2.3100e-05 {vdd}
+ 2.3101e-05 0
+ 2.4100e-05 0
+ 2.4101e-05 {vdd}
+ 2.5100e-05 {vdd}
+ 2.5101e-05 0
+ 2.6100e-05 0
+ 2.6101e-05 {vdd}
+ 2.7100e-05 {vdd}
+ 2.7101e-05 0
+ 2.8100e-05 0
+ 2.8101e-05 {vdd}
+ 2.9100e-05 {vdd}
+ 2.9101e-05 0
+ 3.8100e-05 0
+ 3.8101e-05 {vdd}
+ 3.9100e-05 {vdd}
+ 3.9101e-05 0
+ 4.0100e-05 0
+ 4.0101e-05 {vdd}
+ 4.1100e-05 {vdd}
+ 4.1101e-05 0
+ 4.2100e-05 0
+ 4.2101e-05 {vdd}
+ 4.3100e-05 {vdd}
+ 4.3101e-05 0
+ 4.4100e-05 0
+ 4.4101e-05 {vdd}
+ 4.5100e-05 {vdd}
+ 4.5101e-05 0
+ )
vsource_a3 source_a3 0 pwl(
+ 0 0
+ 1.1000e-06 0
+ 1.1010e-06 {vdd}
+ 2.1000e-06 {vdd}
+ 2.1010e-06 0
+ 7.1000e-06 0
+ 7.1010e-06 {vdd}
+ 8.1000e-06 {vdd}
+ 8.1010e-06 0
+ 1.1100e-05 0
+ 1.1101e-05 {vdd}
+ 1.2100e-05 {vdd}
+ 1.2101e-05 0
+ 1.5100e-05 0
+ 1.5101e-05 {vdd}
+ 1.6100e-05 {vdd}
+ 1.6101e-05 0
+ 1.9100e-05 0
+ 1.9101e-05 {vdd}
+ 2.0100e-05 {vdd}
+ 2.0101e-05 0
+ 2.3100e-05 0
+ 2.3101e-05 {vdd}
+ 2.4100e-05 {vdd}
+ 2.4101e-05 0
+ 2.7100e-05 0
+ 2.7101e-05 {vdd}
+ 2.8100e-05 {vdd}
+ 2.8101e-05 0
+ 3.0100e-05 0
+ 3.0101e-05 {vdd}
+ 3.1100e-05 {vdd}
+ 3.1101e-05 0
+ 3.2100e-05 0
+ 3.2101e-05 {vdd}
+ 3.3100e-05 {vdd}
+ 3.3101e-05 0
+ 3.4100e-05 0
+ 3.4101e-05 {vdd}
+ 3.5100e-05 {vdd}
+ 3.5101e-05 0
+ 3.6100e-05 0
+ 3.6101e-05 {vdd}
+ 3.7100e-05 {vdd}
+ 3.7101e-05 0
+ 3.8100e-05 0
+ 3.8101e-05 {vdd}
+ 3.9100e-05 {vdd}
+ 3.9101e-05 0
+ 4.0100e-05 0
+ 4.0101e-05 {vdd}
+ 4.1100e-05 {vdd}
+ 4.1101e-05 0
+ 4.2100e-05 0
+ 4.2101e-05 {vdd}
+ 4.3100e-05 {vdd}
+ 4.3101e-05 0
+ 4.4100e-05 0
+ 4.4101e-05 {vdd}
+ 4.5100e-05 {vdd}
+ 4.5101e-05 0
+ )
