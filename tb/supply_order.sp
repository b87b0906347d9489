gadwall-ramp supply-order run: VDDA up with VDDD at 0 V until 2 ms, then VDDD up and a conversion to code 3
.param code = 3
.param trim = 8
.param ramp = 2u
.param rise = 2u
.include $ROOT/build/logic/ramp_ctrl.sp
.include $ROOT/tb/top_fixture.inc

* VDDA ramps in 2 us or in 1 ms, and VDDD stays at 0 V for at least 1 ms after it is up
VVDDA vdda 0 pwl(0 0 {ramp} {vdd})
VVDDD vddd 0 pwl(0 0 2m 0 {2m + rise} {vddd})
.include $ROOT/tb/clock_supply_order.inc
VEN  en_s 0 pwl(0 0 2032u 0 2032.0005u {vddd})

.options method=gear reltol=1e-4
.csparam ref_start = {ramp + 4u}
.csparam ref_end = {ramp + 6u}
.tran 20n 2.15m 0 0.2u

* without VDDD, the last 100 us before it comes up
.meas tran ivdda_novddd_na avg par('-i(vvdda)*1e9') from=1.9m to=2m
.meas tran out_novddd_v max v(out) from=1.9m to=2m
.meas tran g1_novddd_v max v(xdut.xcore.xsw.g1) from=1.9m to=2m
.meas tran g1e_novddd_v max v(xdut.xcore.xsw.g1e) from=1.9m to=2m
.meas tran g2_novddd_v max v(xdut.xcore.xsw.g2) from=1.9m to=2m
.meas tran g2e_novddd_v max v(xdut.xcore.xsw.g2e) from=1.9m to=2m
.meas tran g5s_novddd_v min v(xdut.xcore.xsw.g5s) from=1.9m to=2m
.meas tran g5h_novddd_v min v(xdut.xcore.xsw.g5h) from=1.9m to=2m

* the conversion after VDDD is up
.meas tran level_code3_v find v(out) at=2140u
.meas tran wake_peak_v max v(out) from=2032u to=2079u

.control
set num_threads=1

* references follow VDDA
alter @vref[pwl] = [ 0 0 $&ref_start 0 $&ref_end 0.32 ]
alter @vrst[pwl] = [ 0 0 $&ref_start 0 $&ref_end 0.4 ]
run
let error_code3_lsb = abs(level_code3_v - 0.43) / 0.01
print error_code3_lsb
rusage totcputime
.endc
.end
