* Bidrom power-good trip bench
* -----------------------------------------------------------------------------
* pg_trip.sp  Power-good trip on a slow vddv ramp with en high
* -----------------------------------------------------------------------------

* Supplies
* The first 4.5 us of the out_buffer bench, with the same sources. vdd and
* the bench supply rise from 0 V with en low, en rises at 1.2 us, and
* supply_virtual ramps slowly with en high, so that pg trips at its DC level.
* A start from the operating point read the trip up to 0.0024 of vdd higher
* at fs (0.0015 on average over 40 samples), so the power-up is kept.
vsupply  vdd            0 pwl(0 0 1u {vdd})
vbench   vdd_bench      0 pwl(0 0 1u {vdd})
vvirtual supply_virtual 0 pwl(0 0 1.5u 0 4.5u {vdd})

* Stimulus
* en stays high from 1.2 us and every bit-line source from 1 us.
vsource_en source_en 0 pwl(0 0 1.2u 0 1.201u {vdd})
vsource_bl source_bl 0 pwl(0 0 1u {vdd})
xdrive_en  en source_en vdd_bench 0 sg13g2_buf_1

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

* pg trip on the vddv ramp
.meas tran pg_up     when v(pg)={vdd/2} rise=1 td=1.5u
.meas tran vddv_trip find v(vddv) when v(pg)={vdd/2} rise=1 td=1.5u

* Figures
.meas tran pg_trip_ratio param='vddv_trip/vdd'

.save v(vddv) v(pg)

* The supplies and the ramp are slow, so a 10 ns largest step is enough. It
* reads the trip 0.0002 of vdd below a 2 ns step at sf and fs.
.tran 2n 4.6u 0 10n

.control
set num_threads=1
.endc

.end
