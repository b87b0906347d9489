gadwall-ramp wake run: code 127, EN low for two clocks (or param sleep), wake and convert again, logic co-simulated
.param code = 127
.param trim = 8
.param sleep = 20u
.param tmax = 1u
.param tstop = {1.402e-3 + sleep + 1.42e-3}
.include $ROOT/tb/logic_cosim.inc
.include $ROOT/tb/top_fixture.inc

.param vdda_start = {vdd}
VVDDA vdda 0 dc {vdd}
VVDDD vddd 0 dc {vddd}
.include $ROOT/tb/clock_wake.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd} 1402u {vddd} 1402.0005u 0
+ {1.402e-3 + sleep} 0 {1.4020005e-3 + sleep} {vddd})

.include $ROOT/tb/conversion.inc
.include $ROOT/tb/driver_start.inc
.end
