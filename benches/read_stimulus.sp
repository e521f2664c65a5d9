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
+ 2.0300e-07 {vdd}
+ 2.0500e-07 {vdd}
+ 2.0700e-07 {vdd}
+ 2.0900e-07 {vdd}
+ 2.1100e-07 {vdd}
+ 2.1300e-07 {vdd}
+ 2.1500e-07 {vdd}
+ 2.1700e-07 {vdd}
+ 2.1900e-07 {vdd}
+ 2.2100e-07 {vdd}
+ 2.2300e-07 {vdd}
+ 2.2500e-07 {vdd}
+ 2.2700e-07 {vdd}
+ 2.2900e-07 {vdd}
+ 2.3100e-07 {vdd}
+ 2.3300e-07 {vdd}
+ 2.3500e-07 {vdd}
+ 2.3700e-07 {vdd}
+ 2.3900e-07 {vdd}
+ 2.4100e-07 {vdd}
+ 2.4300e-07 {vdd}
+ 2.4500e-07 {vdd}
+ 2.4700e-07 {vdd}
+ 2.4900e-07 {vdd}
+ 2.5100e-07 {vdd}
+ 2.5300e-07 {vdd}
+ 2.5500e-07 {vdd}
+ 2.5700e-07 {vdd}
+ 2.5900e-07 {vdd}
+ 2.6100e-07 {vdd}
+ 2.6300e-07 {vdd}
+ 2.6500e-07 {vdd}
+ 2.6700e-07 {vdd}
+ 2.6900e-07 {vdd}
+ 2.7100e-07 {vdd}
+ 2.7300e-07 {vdd}
+ 2.7500e-07 {vdd}
+ 2.7700e-07 {vdd}
+ 2.7900e-07 {vdd}
+ 2.8100e-07 {vdd}
+ 2.8300e-07 {vdd}
+ 2.8500e-07 {vdd}
+ 2.8700e-07 {vdd}
+ 2.8900e-07 {vdd}
+ 2.9100e-07 {vdd}
+ 2.9300e-07 {vdd}
+ 2.9500e-07 {vdd}
+ 2.9700e-07 {vdd}
+ 2.9900e-07 {vdd}
+ 3.0100e-07 {vdd}
+ 1.7200e-05 {vdd}
+ 1.7201e-05 0
+ 1.8000e-05 0
+ 1.8001e-05 {vdd}
+ 1.8003e-05 {vdd}
+ 1.8005e-05 {vdd}
+ 1.8007e-05 {vdd}
+ 1.8009e-05 {vdd}
+ 1.8011e-05 {vdd}
+ 1.8013e-05 {vdd}
+ 1.8015e-05 {vdd}
+ 1.8017e-05 {vdd}
+ 1.8019e-05 {vdd}
+ 1.8021e-05 {vdd}
+ 1.8023e-05 {vdd}
+ 1.8025e-05 {vdd}
+ 1.8027e-05 {vdd}
+ 1.8029e-05 {vdd}
+ 1.8031e-05 {vdd}
+ 1.8033e-05 {vdd}
+ 1.8035e-05 {vdd}
+ 1.8037e-05 {vdd}
+ 1.8039e-05 {vdd}
+ 1.8041e-05 {vdd}
+ 1.8043e-05 {vdd}
+ 1.8045e-05 {vdd}
+ 1.8047e-05 {vdd}
+ 1.8049e-05 {vdd}
+ 1.8051e-05 {vdd}
+ 1.8053e-05 {vdd}
+ 1.8055e-05 {vdd}
+ 1.8057e-05 {vdd}
+ 1.8059e-05 {vdd}
+ 1.8061e-05 {vdd}
+ 1.8063e-05 {vdd}
+ 1.8065e-05 {vdd}
+ 1.8067e-05 {vdd}
+ 1.8069e-05 {vdd}
+ 1.8071e-05 {vdd}
+ 1.8073e-05 {vdd}
+ 1.8075e-05 {vdd}
+ 1.8077e-05 {vdd}
+ 1.8079e-05 {vdd}
+ 1.8081e-05 {vdd}
+ 1.8083e-05 {vdd}
+ 1.8085e-05 {vdd}
+ 1.8087e-05 {vdd}
+ 1.8089e-05 {vdd}
+ 1.8091e-05 {vdd}
+ 1.8093e-05 {vdd}
+ 1.8095e-05 {vdd}
+ 1.8097e-05 {vdd}
+ 1.8099e-05 {vdd}
+ 1.8101e-05 {vdd}
+ 1.9000e-05 {vdd}
+ 1.9001e-05 0
+ 1.9800e-05 0
+ 1.9801e-05 {vdd}
+ 1.9803e-05 {vdd}
+ 1.9805e-05 {vdd}
+ 1.9807e-05 {vdd}
+ 1.9809e-05 {vdd}
+ 1.9811e-05 {vdd}
+ 1.9813e-05 {vdd}
+ 1.9815e-05 {vdd}
+ 1.9817e-05 {vdd}
+ 1.9819e-05 {vdd}
+ 1.9821e-05 {vdd}
+ 1.9823e-05 {vdd}
+ 1.9825e-05 {vdd}
+ 1.9827e-05 {vdd}
+ 1.9829e-05 {vdd}
+ 1.9831e-05 {vdd}
+ 1.9833e-05 {vdd}
+ 1.9835e-05 {vdd}
+ 1.9837e-05 {vdd}
+ 1.9839e-05 {vdd}
+ 1.9841e-05 {vdd}
+ 1.9843e-05 {vdd}
+ 1.9845e-05 {vdd}
+ 1.9847e-05 {vdd}
+ 1.9849e-05 {vdd}
+ 1.9851e-05 {vdd}
+ 1.9853e-05 {vdd}
+ 1.9855e-05 {vdd}
+ 1.9857e-05 {vdd}
+ 1.9859e-05 {vdd}
+ 1.9861e-05 {vdd}
+ 1.9863e-05 {vdd}
+ 1.9865e-05 {vdd}
+ 1.9867e-05 {vdd}
+ 1.9869e-05 {vdd}
+ 1.9871e-05 {vdd}
+ 1.9873e-05 {vdd}
+ 1.9875e-05 {vdd}
+ 1.9877e-05 {vdd}
+ 1.9879e-05 {vdd}
+ 1.9881e-05 {vdd}
+ 1.9883e-05 {vdd}
+ 1.9885e-05 {vdd}
+ 1.9887e-05 {vdd}
+ 1.9889e-05 {vdd}
+ 1.9891e-05 {vdd}
+ 1.9893e-05 {vdd}
+ 1.9895e-05 {vdd}
+ 1.9897e-05 {vdd}
+ 1.9899e-05 {vdd}
+ 1.9901e-05 {vdd}
+ 2.0800e-05 {vdd}
+ 2.0801e-05 0
+ 2.1600e-05 0
+ 2.1601e-05 {vdd}
+ 2.1603e-05 {vdd}
+ 2.1605e-05 {vdd}
+ 2.1607e-05 {vdd}
+ 2.1609e-05 {vdd}
+ 2.1611e-05 {vdd}
+ 2.1613e-05 {vdd}
+ 2.1615e-05 {vdd}
+ 2.1617e-05 {vdd}
+ 2.1619e-05 {vdd}
+ 2.1621e-05 {vdd}
+ 2.1623e-05 {vdd}
+ 2.1625e-05 {vdd}
+ 2.1627e-05 {vdd}
+ 2.1629e-05 {vdd}
+ 2.1631e-05 {vdd}
+ 2.1633e-05 {vdd}
+ 2.1635e-05 {vdd}
+ 2.1637e-05 {vdd}
+ 2.1639e-05 {vdd}
+ 2.1641e-05 {vdd}
+ 2.1643e-05 {vdd}
+ 2.1645e-05 {vdd}
+ 2.1647e-05 {vdd}
+ 2.1649e-05 {vdd}
+ 2.1651e-05 {vdd}
+ 2.1653e-05 {vdd}
+ 2.1655e-05 {vdd}
+ 2.1657e-05 {vdd}
+ 2.1659e-05 {vdd}
+ 2.1661e-05 {vdd}
+ 2.1663e-05 {vdd}
+ 2.1665e-05 {vdd}
+ 2.1667e-05 {vdd}
+ 2.1669e-05 {vdd}
+ 2.1671e-05 {vdd}
+ 2.1673e-05 {vdd}
+ 2.1675e-05 {vdd}
+ 2.1677e-05 {vdd}
+ 2.1679e-05 {vdd}
+ 2.1681e-05 {vdd}
+ 2.1683e-05 {vdd}
+ 2.1685e-05 {vdd}
+ 2.1687e-05 {vdd}
+ 2.1689e-05 {vdd}
+ 2.1691e-05 {vdd}
+ 2.1693e-05 {vdd}
+ 2.1695e-05 {vdd}
+ 2.1697e-05 {vdd}
+ 2.1699e-05 {vdd}
+ 2.1701e-05 {vdd}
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
