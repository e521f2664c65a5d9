* Bidrom droop bench
* -----------------------------------------------------------------------------
* droop.sp  Charge-sharing droop of the worst step alone
* -----------------------------------------------------------------------------

.include column_macro.sp
.include droop_stimulus.sp

* The run starts from the operating point with the old word held. Over 40
* samples at sf and fs it read each droop within 0.0008 of vdd of a start
* that reads the old word for 300 ns after a power-up, and the worst sample
* lower at both corners. The 0.5 ns largest step is kept through the address
* step, because the decoder bench once stopped at such a step with en steady.
.tran 1n {stop_time} 0 0.5n

.control
set num_threads=1
.endc

.end
