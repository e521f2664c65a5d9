* Bidrom stack bench
* -----------------------------------------------------------------------------
* stack.sp  Column 14 stack current against pull-up leakage
* -----------------------------------------------------------------------------

.include ../spice/array.sp

.param vdd=0.7

* Supplies
vsupply vdd  0  {vdd}
vbit    bl14 0  {vdd}

* Array
* Every word line is held at vdd, so the fifteen present cells of column 14
* conduct and their pull-ups are off. The other bit lines are tied to vss,
* where their own stacks hold them with every word line high.
xarray vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl14 0
+ vdd vdd 0 array

* -----------------------------------------------------------------------------
* Two bias points
* -----------------------------------------------------------------------------
* The bit line is set with alter between two operating points in one run, so
* both currents see the same mismatch sample.
.control
set num_threads=1

* on-current, bit line at vdd
op
let on_current = -vbit#branch

* pull-up leakage, bit line at 0 V
alter vbit dc=0
op
let leak_current = vbit#branch

let on_off_ratio = op1.on_current / leak_current
let on_current_ua = op1.on_current * 1e6
let leak_current_na = leak_current * 1e9
echo "on_off_ratio = $&on_off_ratio"
echo "on_current_ua = $&on_current_ua"
echo "leak_current_na = $&leak_current_na"
.endc

.end
