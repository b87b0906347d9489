gadwall-ramp droop bench: 127 steps at 1 MHz, then 1 ms of static hold
.param trim = 8
.include $ROOT/tb/droop_phases.inc
.include $ROOT/tb/core_fixture.inc

.options method=gear reltol=1e-4
.tran 10n {tstop} 0 1u
.csparam hold_begin = {hold_start}

.control
set num_threads=1
save v(out)
run
let hold_start_10 = hold_begin + 10e-6
let hold_end = hold_begin + 1.01e-3
meas tran held_start find v(out) at=$&hold_start_10
meas tran held_end find v(out) at=$&hold_end
let droop_lsb = abs(held_end - held_start) / 0.01
let held_v = held_start
print droop_lsb
print held_v
.endc
.end
