* Bidrom column bench
* -----------------------------------------------------------------------------
* column.sp  Bit-line edges and charge-sharing droop of one column
* -----------------------------------------------------------------------------

.include column_macro.sp
.include column_stimulus.sp

* Trip copy of the output buffer
* Every bit-line input follows one slow ramp, so each NAND2 output crosses
* vdd/2 at its own trip level.
xtrip en vddv
+ trip_bit_line trip_bit_line trip_bit_line trip_bit_line trip_bit_line trip_bit_line trip_bit_line trip_bit_line
+ trip_bit_line trip_bit_line trip_bit_line trip_bit_line trip_bit_line trip_bit_line trip_bit_line trip_bit_line
+ trip_q0 trip_q1 trip_q2 trip_q3 trip_q4 trip_q5 trip_q6 trip_q7 trip_q8 trip_q9 trip_q10 trip_q11 trip_q12 trip_q13 trip_q14 trip_q15
+ trip_pg vdd 0 out_buffer

* The largest step is 0.5 ns, as in the decoder bench: with 1 ns the run at
* ss, 0.7 V, 0 C with bcs passives stopped with 'timestep too small' in the en
* buffer 22 ns after en rose, while vddv woke.
.tran 1n {stop_time} 0 0.5n

.control
set num_threads=1
.endc

.end
