gadwall-ramp match bench: one conversion at code 85, held for five clocks, logic as transistors
.param code = 85
.param trim = 8
.param tstop = 1.0m
.include $ROOT/build/logic/ramp_ctrl.sp
.include $ROOT/tb/top_fixture.inc

VVDDA vdda 0 dc {vdd}
VVDDD vddd 0 dc {vddd}
.include $ROOT/tb/clock_match.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd})

.include $ROOT/tb/conversion.inc

* rshunt gives every node 1 TOhm to ground, which this deck's operating point needed
* at slow_cold besides the fixture's starting state. In the power bench's co-simulated
* code-20 conversion at typ it moved the held level by 0.39 mV (0.04 LSB).
.options rshunt=1e12
.end
