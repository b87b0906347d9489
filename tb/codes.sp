gadwall-ramp codes run: one conversion at the code given, held for five clocks, logic co-simulated
.param code = 0
.param trim = 8
.param tmax = 1u
.param tstop = {60u + (code + 9) * 10u}
.include $ROOT/tb/logic_cosim.inc
.include $ROOT/tb/top_fixture.inc

.param vdda_start = {vdd}
VVDDA vdda 0 dc {vdd}
VVDDD vddd 0 dc {vddd}
* the supply bench's second clock, 1.46 ms, covers code 127 and its five held clocks
.include $ROOT/tb/clock_supply_high.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd})

.include $ROOT/tb/conversion.inc
.include $ROOT/tb/driver_start.inc
.end
