gadwall-ramp supply bench: code 127 from sleep at VDDA 3.0 V and 3.6 V, then a sag in hold, logic co-simulated
.param code = 127
.param trim = 8
* At 1 us the CI run of 549bcef stopped at typ with 'timestep too small' at 2.42 ms.
.param tmax = 0.5u
.param tstop = 2.86m
.include $ROOT/tb/ramp_ctrl_cosim.inc
.include $ROOT/tb/top_fixture.inc

* 3.0 V for the first conversion, 3.6 V in sleep before the second, 3.0 V again in its hold
VVDDA vdda 0 pwl(0 3.0 1410u 3.0 1420u 3.6 2800u 3.6 2810u 3.0)
VVDDD vddd 0 dc {vddd}
.include $ROOT/tb/clock_supply.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd} 1400u {vddd} 1400.0005u 0 1432u 0 1432.0005u {vddd})

.include $ROOT/tb/conversion.inc

* At xtrtol=4 this deck at typ still had one time reversal in Icarus, at 1.4 ms.
.options xtrtol=3
.end
