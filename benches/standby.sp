* Bidrom standby bench
* -----------------------------------------------------------------------------
* standby.sp  Whole-macro supply current with the header off
* -----------------------------------------------------------------------------

.include ../spice/bidrom.sp

* Supplies
* Both supplies rise from 0 V with en low, so the operating point is the
* trivial all-zero one at every corner. The sleep operating point itself fails
* at ss, 0.7 V, 85 C and would fall back to an unsettled transient one.
vsupply vdd        0   pwl(0 0 1u {vdd})
vbench  vdd_bench  0   pwl(0 0 1u {vdd})
vmacro  vdd        vdd_macro 0

* Pins
* en low with a[3:0] at 14 (every address pin high but a0) draws the most, by
* about 0.01 nA, because the decoder sits behind the header and the address
* buffers are on the bench supply. Runs standby_ff_pins2_w0 to _w15 at ff:
*   a[3:0]   word   current_na   vddv_end_mv
*   0000     0      23.384       115.22
*   0001     1      23.393       115.30
*   0101     5      23.395       115.37
*   1111     15     23.394       115.30
*   1110     14     23.396       115.51
xdrive_en en 0         vdd_bench 0 sg13g2_buf_1
xdrive_a0 a0 0         vdd_bench 0 sg13g2_buf_1
xdrive_a1 a1 vdd_bench vdd_bench 0 sg13g2_buf_1
xdrive_a2 a2 vdd_bench vdd_bench 0 sg13g2_buf_1
xdrive_a3 a3 vdd_bench vdd_bench 0 sg13g2_buf_1

* Macro
xdut en a0 a1 a2 a3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd_macro 0 bidrom

* Output loads
xload0  load0  q0  vdd_bench 0 sg13g2_inv_1
xwire0  q0  0 cparasitic c=10f
xload1  load1  q1  vdd_bench 0 sg13g2_inv_1
xwire1  q1  0 cparasitic c=10f
xload2  load2  q2  vdd_bench 0 sg13g2_inv_1
xwire2  q2  0 cparasitic c=10f
xload3  load3  q3  vdd_bench 0 sg13g2_inv_1
xwire3  q3  0 cparasitic c=10f
xload4  load4  q4  vdd_bench 0 sg13g2_inv_1
xwire4  q4  0 cparasitic c=10f
xload5  load5  q5  vdd_bench 0 sg13g2_inv_1
xwire5  q5  0 cparasitic c=10f
xload6  load6  q6  vdd_bench 0 sg13g2_inv_1
xwire6  q6  0 cparasitic c=10f
xload7  load7  q7  vdd_bench 0 sg13g2_inv_1
xwire7  q7  0 cparasitic c=10f
xload8  load8  q8  vdd_bench 0 sg13g2_inv_1
xwire8  q8  0 cparasitic c=10f
xload9  load9  q9  vdd_bench 0 sg13g2_inv_1
xwire9  q9  0 cparasitic c=10f
xload10 load10 q10 vdd_bench 0 sg13g2_inv_1
xwire10 q10 0 cparasitic c=10f
xload11 load11 q11 vdd_bench 0 sg13g2_inv_1
xwire11 q11 0 cparasitic c=10f
xload12 load12 q12 vdd_bench 0 sg13g2_inv_1
xwire12 q12 0 cparasitic c=10f
xload13 load13 q13 vdd_bench 0 sg13g2_inv_1
xwire13 q13 0 cparasitic c=10f
xload14 load14 q14 vdd_bench 0 sg13g2_inv_1
xwire14 q14 0 cparasitic c=10f
xload15 load15 q15 vdd_bench 0 sg13g2_inv_1
xwire15 q15 0 cparasitic c=10f

* The largest step is 20 ns: with 100 ns the drawn macro stopped with
* 'timestep too small' in the en buffer halfway up the supply ramp, at
* ss, 0.9 V, 0 C and at sf, 0.7 V, 0 C.
.tran 100n 40u 0 20n

* Settled current
* vddv charges through the header's leakage after power-up. The current is
* taken from the last 10 us, and the window before it and vddv at both ends
* are printed so that a reader can see it has settled.
.control
set num_threads=1
save vmacro#branch xdut.vddv
run
meas tran early     avg i(vmacro)     from=20u to=30u
meas tran late      avg i(vmacro)     from=30u to=40u
meas tran vddv_mid  find v(xdut.vddv) at=30u
meas tran vddv_end  find v(xdut.vddv) at=40u
let current = late*1e9
let current_early = early*1e9
let vddv_mid_mv = vddv_mid*1e3
let vddv_end_mv = vddv_end*1e3
echo "current_na = $&current"
echo "current_early_na = $&current_early"
echo "vddv_mid_mv = $&vddv_mid_mv"
echo "vddv_end_mv = $&vddv_end_mv"
.endc
.end
