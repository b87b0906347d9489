gadwall-ramp supply-order run: VDDA up with VDDD at 0 V for 1 ms, then VDDD up and a conversion to code 3
.param code = 3
.param trim = 8
.include $ROOT/build/logic/ramp_ctrl.sp
.include $ROOT/tb/top_fixture.inc

VVDDA vdda 0 pwl(0 0 2u {vdd})
VVDDD vddd 0 pwl(0 0 1m 0 1.002m {vddd})
.include $ROOT/tb/clock_supply_order.inc
VEN  en_s 0 pwl(0 0 1032u 0 1032.0005u {vddd})

.options method=gear reltol=1e-4 gmin=1e-10
.tran 20n 1.15m 0 1u

.meas tran ivdda_novddd_na avg par('-i(vvdda)*1e9') from=900u to=1000u
.meas tran out_novddd_v find v(out) at=1000u
.meas tran g1_novddd_v find v(xdut.xcore.xsw.g1) at=1000u
.meas tran g1e_novddd_v find v(xdut.xcore.xsw.g1e) at=1000u
.meas tran g2_novddd_v find v(xdut.xcore.xsw.g2) at=1000u
.meas tran g2e_novddd_v find v(xdut.xcore.xsw.g2e) at=1000u
.meas tran g5s_novddd_v find v(xdut.xcore.xsw.g5s) at=1000u
.meas tran g5h_novddd_v find v(xdut.xcore.xsw.g5h) at=1000u
.meas tran level_code3_v find v(out) at=1140u

.control
set num_threads=1
run
.endc
.end
