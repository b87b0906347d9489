gadwall-ramp match bench: one conversion at code 85, held for five clocks, logic as transistors
.param code = 85
.param trim = 8
.param tmax = 1u
.param tstop = 1.0m
.include $ROOT/build/logic/ramp_ctrl.sp
.include $ROOT/tb/top_fixture.inc

VVDDA vdda 0 dc {vdd}
VVDDD vddd 0 dc {vddd}
.include $ROOT/tb/clock_match.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd})

.include $ROOT/tb/conversion.inc
.end
