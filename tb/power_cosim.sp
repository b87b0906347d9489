gadwall-ramp power bench with the logic co-simulated: a conversion to code 20, sleep with CLK running, then EN and CLK stopped together (CLK low)
.param code = 20
.param trim = 8
.param tmax = 1u
.param tstop = 1.07m
.include $ROOT/tb/logic_cosim.inc
.include $ROOT/tb/top_fixture.inc

.param vdda_start = {vdd}
VVDDA vdda 0 dc {vdd}
VVDDD vddd 0 dc {vddd}
.include $ROOT/tb/clock_power.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd} 300u {vddd} 300.0005u 0 612u 0 612.0005u {vddd} 1007.5u {vddd} 1007.5005u 0)

.include $ROOT/tb/conversion.inc
.include $ROOT/tb/driver_start.inc
.end
