gadwall-ramp droop bench: 127 steps at 1 MHz, then 1 ms of static hold
.param trim = 8
.include $ROOT/tb/droop_phases.inc
.include $ROOT/tb/core_fixture.inc

.options method=gear reltol=1e-4
.tran 20n {tstop} 0 1u

.meas tran held_start find v(out) at={hold_start+10u}
.meas tran held_end find v(out) at={hold_start+1.01m}
.meas tran droop_lsb param='abs(held_end-held_start)/0.01'
.meas tran held_v param='held_start'

.control
set num_threads=1
save v(out) v(int)
run
rusage totcputime
.endc
.end
