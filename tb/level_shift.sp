level shifter, sleep shifter and down-shifter loop

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* logic inputs through 1 kOhm
VIN in_src 0 pulse(0 {vddd} 2u 1n 1n 5u 10u)
RIN in_src in 1k
VSL sl_src 0 pulse(0 {vddd} 2u 1n 1n 5u 10u)
RSL sl_src sl 1k

* level shifter looped back through the down-shifter
X1 vddd vdda 0 in out outb level_shifter
X2 vdda vddd 0 out back down_shifter
C1 out 0 10f
C2 outb 0 10f
C3 back 0 10f

* sleep shifter
X3 vddd vdda 0 sl sl_out sl_outb level_shifter_sleep
C4 sl_out 0 10f
C5 sl_outb 0 10f

* sleep shifter with VDDD absent while VDDA ramps
VDDA2 vdda2 0 pwl(0 0 10u {vdd})
X4 0 vdda2 0 0 nv_out nv_outb level_shifter_sleep
C6 nv_out 0 10f
C7 nv_outb 0 10f

.options method=gear reltol=1e-4
.save v(vdda) v(vddd) v(in) v(out) v(back) v(sl) v(sl_out) v(nv_out) v(nv_outb) i(VDDA) i(VDDD) i(VDDA2)

.control
set num_threads=1
tran 1n 110u 0 20n
let half_a = v(vdda)[0]/2
let half_d = v(vddd)[0]/2

* delays
meas tran tplh trig v(in) val=$&half_d rise=1 targ v(out) val=$&half_a rise=1
meas tran tphl trig v(in) val=$&half_d fall=1 targ v(out) val=$&half_a fall=1
meas tran tloop_r trig v(in) val=$&half_d rise=1 targ v(back) val=$&half_d rise=1
meas tran tloop_f trig v(in) val=$&half_d fall=1 targ v(back) val=$&half_d fall=1
meas tran tsleep_r trig v(sl) val=$&half_d rise=1 targ v(sl_out) val=$&half_a rise=1
meas tran tsleep_f trig v(sl) val=$&half_d fall=1 targ v(sl_out) val=$&half_a fall=1

* static currents, inputs high then low
meas tran ia_high avg i(VDDA) from=4.5u to=6.5u
meas tran id_high avg i(VDDD) from=4.5u to=6.5u
meas tran ia_low avg i(VDDA) from=9.5u to=11.5u
meas tran id_low avg i(VDDD) from=9.5u to=11.5u

* output levels
meas tran out_high find v(out) at=6.5u
meas tran out_low find v(out) at=11.5u

* power-up without VDDD
meas tran nv_out find v(nv_out) at=110u
meas tran nv_outb find v(nv_outb) at=110u
meas tran ia_nv avg i(VDDA2) from=60u to=110u

let tplh_ns = tplh*1e9
let tphl_ns = tphl*1e9
let tloop_ns = max(tloop_r, tloop_f)*1e9
let tsleep_ns = max(tsleep_r, tsleep_f)*1e9
let ivdda_static_na = max(abs(ia_high), abs(ia_low))*1e9
let ivddd_static_na = max(abs(id_high), abs(id_low))*1e9
let swing_err_mv = max(abs(2*half_a - out_high), abs(out_low))*1e3
let sleep_out_v = nv_out
let sleep_outb_v = nv_outb
let ivdda_novddd_na = abs(ia_nv)*1e9
print tplh_ns tphl_ns tloop_ns tsleep_ns swing_err_mv
print ivdda_static_na ivddd_static_na
print sleep_out_v sleep_outb_v ivdda_novddd_na
.endc

.end
