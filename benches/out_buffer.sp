* Bidrom output buffer bench
* -----------------------------------------------------------------------------
* out_buffer.sp  Power-good trip, output clamp and bl-to-q delays
* -----------------------------------------------------------------------------

* Supplies
* vdd and the bench supply rise from 0 V with en low, so the operating point is
* the all-zero one at every corner. supply_virtual stands for the header
* output and ramps slowly with en high, so that pg trips at its DC level.
vsupply vdd            0  pwl(0 0 1u {vdd})
vbench  vdd_bench      0  pwl(0 0 1u {vdd})
vvirtual supply_virtual 0 pwl(0 0 1.5u 0 4.5u {vdd})

* Stimulus
* en rises at 1.2 us before the vddv ramp and falls at 6 us with every bit
* line high. The bit lines fall at 5 us and rise at 5.5 us for the bl-to-q
* delays, then toggle every 100 ns while en is low and end high. vdd feeds
* the output buffer alone, so its current after 7.2 us is the buffer's own
* standby current with bl and vddv high, its worst state.
vsource_en source_en 0 pwl(0 0 1.2u 0 1.201u {vdd} 6u {vdd} 6.001u 0)
vsource_bl source_bl 0 pwl(0 0 1u {vdd} 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd}
+ 6.2u {vdd} 6.201u 0 6.3u 0 6.301u {vdd} 6.4u {vdd} 6.401u 0 6.5u 0 6.501u {vdd}
+ 6.6u {vdd} 6.601u 0 6.7u 0 6.701u {vdd} 6.8u {vdd} 6.801u 0 6.9u 0 6.901u {vdd})
xdrive_en en source_en vdd_bench 0 sg13g2_buf_1

* vddv and the bit lines on the virtual supply
* An inverter with its input at 0 V passes supply_virtual to vddv through its
* PMOS, and a buffer a line drives each bit line.
xdrive_vddv vddv 0 supply_virtual 0 sg13g2_inv_1
xwire_vddv  vddv 0 cparasitic c=40f

xdrive_bl0  bl0  source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl0   bl0  0 cparasitic c=12f
xdrive_bl1  bl1  source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl1   bl1  0 cparasitic c=12f
xdrive_bl2  bl2  source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl2   bl2  0 cparasitic c=12f
xdrive_bl3  bl3  source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl3   bl3  0 cparasitic c=12f
xdrive_bl4  bl4  source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl4   bl4  0 cparasitic c=12f
xdrive_bl5  bl5  source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl5   bl5  0 cparasitic c=12f
xdrive_bl6  bl6  source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl6   bl6  0 cparasitic c=12f
xdrive_bl7  bl7  source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl7   bl7  0 cparasitic c=12f
xdrive_bl8  bl8  source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl8   bl8  0 cparasitic c=12f
xdrive_bl9  bl9  source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl9   bl9  0 cparasitic c=12f
xdrive_bl10 bl10 source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl10  bl10 0 cparasitic c=12f
xdrive_bl11 bl11 source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl11  bl11 0 cparasitic c=12f
xdrive_bl12 bl12 source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl12  bl12 0 cparasitic c=12f
xdrive_bl13 bl13 source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl13  bl13 0 cparasitic c=12f
xdrive_bl14 bl14 source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl14  bl14 0 cparasitic c=12f
xdrive_bl15 bl15 source_bl supply_virtual 0 sg13g2_buf_1
xwire_bl15  bl15 0 cparasitic c=12f

* Output buffer
xdut en vddv bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ pg vdd 0 out_buffer
xwire_pg pg 0 cparasitic c=15f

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

.tran 2n 7.5u

.control
set num_threads=1
save vdd vddv en pg vsupply#branch bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
run

meas tran vdd_level find v(vdd) at=1.1u
let half = vdd_level/2
let q_low = 0.1*vdd_level

* pg trip on the vddv ramp
meas tran pg_up     when v(pg)=$&half rise=1 td=1.5u
meas tran vddv_trip find v(vddv) at=$&pg_up
let pg_trip_ratio = vddv_trip/vdd_level

* en falling to the slowest clamped output
meas tran en_fall when v(en)=$&half fall=1 td=5.9u
let clamp_last = en_fall
let window_start = en_fall + 20n
let outputs_clamped = 0
let bl_q_fall = 0
let bl_q_rise = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q_clamp_$bit when v(q$bit)=$&q_low fall=1 td=5.9u
  let clamp_last = clamp_last + (q_clamp_$bit - clamp_last)*(q_clamp_$bit gt clamp_last)

* outputs held low while en is low and the bit lines toggle
  meas tran q_high_$bit max v(q$bit) from=$&window_start to=7.5u
  let outputs_clamped = outputs_clamped + (q_high_$bit lt q_low)

* bl to q with pg high
  meas tran bl_fall_$bit when v(bl$bit)=$&half fall=1 td=4.9u
  meas tran q_fall_$bit  when v(q$bit)=$&half  fall=1 td=4.9u
  meas tran bl_rise_$bit when v(bl$bit)=$&half rise=1 td=5.4u
  meas tran q_rise_$bit  when v(q$bit)=$&half  rise=1 td=5.4u
  let delay = q_fall_$bit - bl_fall_$bit
  let bl_q_fall = bl_q_fall + (delay - bl_q_fall)*(delay gt bl_q_fall)
  let delay = q_rise_$bit - bl_rise_$bit
  let bl_q_rise = bl_q_rise + (delay - bl_q_rise)*(delay gt bl_q_rise)
end

* standby current of the buffer
meas tran supply avg i(vsupply) from=7.2u to=7.5u
let standby_na = -supply*1e9

let clamp_delay_ns = (clamp_last - en_fall)*1e9
let bl_q_fall_ns = bl_q_fall*1e9
let bl_q_rise_ns = bl_q_rise*1e9
echo "pg_trip_ratio = $&pg_trip_ratio"
echo "clamp_delay_ns = $&clamp_delay_ns"
echo "outputs_clamped = $&outputs_clamped"
echo "bl_q_fall_ns = $&bl_q_fall_ns"
echo "bl_q_rise_ns = $&bl_q_rise_ns"
echo "standby_na = $&standby_na"
.endc
.end
