* Bidrom droop bench
* -----------------------------------------------------------------------------
* droop.sp  Charge-sharing droop of the worst step alone
* -----------------------------------------------------------------------------

.include column_macro.sp
.include droop_stimulus.sp

* The old word is read from the wake-up for 300 ns, as long as in the column
* bench, because every stack node is then driven and none keeps its history.
* The step size follows the column bench (design note 27).
.tran 1n {stop_time} 0 0.5n

.control
set num_threads=1
.endc

.end
