gadwall-ramp supply bench, second run: code 127 from sleep at VDDA 3.6 V, then a sag to 3.0 V in hold, DAC macro, ramp_ctrl co-simulated
* Run by tb/supply_pair.py beside tb/supply_low.sp; the two are one bench.
.param code = 127
.param trim = 8
.param tmax = 0.5u
.param tstop = 1.46m
.include $ROOT/tb/ramp_ctrl_cosim.inc
.include $ROOT/tb/dac_fixture.inc

* 3.6 V through the conversion, 3.0 V again in its hold from 1.41 ms
.param vdda_start = 3.6
VVDDA vdda 0 pwl(0 3.6 1400u 3.6 1410u 3.0)
VVDDD vddd 0 dc {vddd}
.include $ROOT/tb/clock_supply_high.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd})

.include $ROOT/tb/conversion.inc

.options xtrtol=3
.end
