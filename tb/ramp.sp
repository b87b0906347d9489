gadwall-ramp ramp bench: one conversion at code 127, DAC macro, ramp_ctrl co-simulated
.param code = 127
.param trim = 8
.param tmax = 1u
.param tstop = 1.40m
.include $ROOT/tb/ramp_ctrl_cosim.inc
.include $ROOT/tb/dac_fixture.inc

.param vdda_start = {vdd}
VVDDA vdda 0 dc {vdd}
VVDDD vddd 0 dc {vddd}
.include $ROOT/tb/clock_ramp.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd})

.include $ROOT/tb/conversion.inc
.end
