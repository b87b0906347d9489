gadwall-ramp supply bench, first run: code 127 from sleep at VDDA 3.0 V, DAC macro, ramp_ctrl co-simulated
* Run by tb/supply_pair.py beside tb/supply_high.sp; the two are one bench.
.param code = 127
.param trim = 8
* At 1 us a run of the single supply deck stopped at typ with 'timestep too small'.
.param tmax = 0.5u
.param tstop = 1.36m
.include $ROOT/tb/ramp_ctrl_cosim.inc
.include $ROOT/tb/dac_fixture.inc

.param vdda_start = 3.0
VVDDA vdda 0 dc 3.0
VVDDD vddd 0 dc {vddd}
.include $ROOT/tb/clock_ramp.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd})

.include $ROOT/tb/conversion.inc

* At xtrtol=4 the single supply deck at typ had one time reversal in Icarus.
.options xtrtol=3
.end
