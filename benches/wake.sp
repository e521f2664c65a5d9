* Bidrom wake bench
* -----------------------------------------------------------------------------
* wake.sp  Wake from the settled sleep into the word with most 0 bits
* -----------------------------------------------------------------------------

.include ../spice/bidrom.sp
.include wake_stimulus.sp

* Supplies
* The run starts from the sleep operating point with en low, at the
* complement of the word that the wake reads.
vsupply vdd        0   {vdd}
vbench  vdd_bench  0   {vdd}
vmacro  vdd        vdd_macro 0

* Pin drivers on the bench supply
xdrive_en en source_en vdd_bench 0 sg13g2_buf_1
xdrive_a0 a0 source_a0 vdd_bench 0 sg13g2_buf_1
xdrive_a1 a1 source_a1 vdd_bench 0 sg13g2_buf_1
xdrive_a2 a2 source_a2 vdd_bench 0 sg13g2_buf_1
xdrive_a3 a3 source_a3 vdd_bench 0 sg13g2_buf_1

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

* Largest step
* The first drawing's pulse on a 0 output lasted about 1.2 ns, so the step is
* held below half of that through the whole window.
.tran 0.1n {stop_time} 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd_macro en a0 a1 a2 a3 xdut.vddv xdut.pg q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
run
wrdata wake.txt v(vdd_macro) v(en) v(a0) v(a1) v(a2) v(a3) v(xdut.vddv) v(xdut.pg) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
