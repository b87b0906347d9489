gadwall-ramp supply-order run: VDDA up with VDDD at 0 V until 2 ms, then VDDD up and a conversion to code 3, logic co-simulated
.param code = 3
.param trim = 8
.param ramp = 2u
.param rise = 2u
.include $ROOT/tb/logic_cosim.inc
.include $ROOT/tb/top_fixture.inc

* VDDA ramps in 2 us or in 1 ms, and VDDD stays at 0 V for at least 1 ms after it is up.
* The logic's lines reach the shifters through kit buffers powered from VDDD, so without
* VDDD they sit at VSS as the transistor logic's outputs would.
VVDDA vdda 0 pwl(0 0 {ramp} {vdd})
VVDDD vddd 0 pwl(0 0 2m 0 {2m + rise} {vddd})
.include $ROOT/tb/clock_supply_order.inc
VEN  en_s 0 pwl(0 0 2032u 0 2032.0005u {vddd})

* The maximum step is 0.2 us because with 1 us the transistor-logic version of this run
* stopped at typ as VDDD came up.
.options method=gear reltol=1e-4 xtrtol=4
.csparam ref_start = {ramp + 4u}
.csparam ref_end = {ramp + 6u}

.control
set num_threads=1

* references follow VDDA
alter @vref[pwl] = [ 0 0 $&ref_start 0 $&ref_end 0.32 ]
alter @vrst[pwl] = [ 0 0 $&ref_start 0 $&ref_end 0.4 ]
tran 20n 2.15m 0 0.2u

* without VDDD, the last 100 us before it comes up
let ivdda_na = -i(vvdda) * 1e9
meas tran ivdda_novddd_na avg ivdda_na from=1.9e-3 to=2.0e-3
meas tran out_novddd_v max v(out) from=1.9e-3 to=2.0e-3
meas tran g1_novddd_v max v(xdut.xcore.xsw_g1) from=1.9e-3 to=2.0e-3
meas tran g1e_novddd_v max v(xdut.xcore.xsw_g1e) from=1.9e-3 to=2.0e-3
meas tran g2_novddd_v max v(xdut.xcore.xsw_g2) from=1.9e-3 to=2.0e-3
meas tran g2e_novddd_v max v(xdut.xcore.xsw_g2e) from=1.9e-3 to=2.0e-3
meas tran g5s_novddd_v min v(xdut.xcore.xsw_g5s) from=1.9e-3 to=2.0e-3
meas tran g5h_novddd_v min v(xdut.xcore.xsw_g5h) from=1.9e-3 to=2.0e-3

* the conversion after VDDD is up, RESET from 2050 to 2080 us
meas tran wake_peak_v max v(out) from=2.032e-3 to=2.079e-3
meas tran level_code3_v find v(out) at=2.14e-3
let error_code3_lsb = abs(level_code3_v - 0.43) / 0.01
print error_code3_lsb
rusage totcputime
.endc
.end
