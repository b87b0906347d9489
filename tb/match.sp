gadwall-ramp match bench: one conversion at code 85, held for five clocks, DAC macro with ramp_ctrl as transistors
.param code = 85
.param trim = 8
.param tmax = 1u
.param tstop = 1.0m
.include $ROOT/build/logic/ramp_ctrl.sp
.include $ROOT/tb/dac_fixture.inc

.param vdda_start = {vdd}
VVDDA vdda 0 dc {vdd}
VVDDD vddd 0 dc {vddd}
.include $ROOT/tb/clock_match.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd})

.include $ROOT/tb/conversion.inc

* This bench alone runs on KLU at a relative tolerance of 3e-4, over the 1e-4 of the
* shared settings, so that its 1 ms of transistor logic fits a CI job: 16 to 17 minutes
* a corner instead of 34 to 36 (schematic, signoff sim, 2026-12-25, against the CI run of
* commit 549bcef). Those runs made 85 steps at every corner, held code 85 within 0.022,
* 0.016 and 0.026 LSB at typ, slow_cold and fast_hot (0.020 at typ at 1e-4), and kept
* the phase gates 6.3, 7.2 and 5.8 ns apart (6.4, 7.3, 5.8 ns at 1e-4). Their wake peak
* read 0.14, 0.18 and 0.07 LSB, against 0.04 LSB at slow_cold at 1e-4. On a 150 us slice at
* typ that peak grew in proportion to the tolerance (0.2 mV at 1e-4, 4.5 mV at 1e-3)
* while the held levels stayed within 0.01 mV, so it is integration error; the wake
* rows are judged on the supply and power benches, at 1e-4. At 2e-4 the slow_cold run
* stopped with 'timestep too small' at 0.72 ms.
.options klu reltol=3e-4
.end
