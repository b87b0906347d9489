gadwall-ramp codes run: one conversion at the code given, held for five clocks, logic co-simulated
.param code = 0
.param trim = 8
.param tmax = 1u
.param tstop = {60u + (code + 9) * 10u}
.include $ROOT/tb/ramp_ctrl_cosim.inc
.include $ROOT/tb/top_fixture.inc

VVDDA vdda 0 dc {vdd}
VVDDD vddd 0 dc {vddd}
.include $ROOT/tb/clock_supply.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd})

.include $ROOT/tb/conversion.inc
.end
