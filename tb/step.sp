gadwall-ramp step bench: RESET then 16 transfers at 1 MHz, at VDDA 3.0, 3.3 and 3.6 V
.param trim = 8
.include $ROOT/tb/step_phases.inc
.include $ROOT/tb/core_fixture.inc

* starting state
* The run starts with both rails and both references up and the core asleep. With the
* fixture's power-up ramp, 3 of 10 mismatch samples stopped with 'timestep too small' on
* vref or ph1 at 1.6 to 2.4 us.
.include $ROOT/tb/core_start.inc

.options method=gear reltol=1e-4
* One step is (Cs/Cf)(VREF + Vos), 10.0 mV for Vos = 0. Each supply's mean step is
* also given as its error scaled to 127 steps, in LSB, so the change from 3.0 to
* 3.6 V reads directly as a share of the supply shift. shift_lsb adds the zero level's
* change to that, which predicts how far code 127 moves at OUT. The top level is read
* 10 us into the hold, because at 1 MHz the buffer has not settled 0.1 us before the
* next step.
.csparam zero_at = {first_step - 0.1u}
.csparam top_at = {hold_start + 9.9u}
.csparam stop_at = {hold_start + 10u}

.control
set num_threads=1
save v(out)
foreach supply 3.0 3.3 3.6
  alter @vvdda[pwl] = [ 0 $supply 1 $supply ]
  tran 20n $&stop_at 0 1u
  meas tran zero find v(out) at=$&zero_at
  meas tran top find v(out) at=$&top_at
  let step = (top - zero) / 16
  set step_$supply = "$&step"
  set zero_$supply = "$&zero"
end
let step_mv_3v0 = $step_3.0 * 1000
let step_mv_3v3 = $step_3.3 * 1000
let step_mv_3v6 = $step_3.6 * 1000
let error127_lsb_3v0 = ($step_3.0 - 0.010) * 127 / 0.010
let error127_lsb_3v6 = ($step_3.6 - 0.010) * 127 / 0.010
let change127_lsb = abs($step_3.6 - $step_3.0) * 127 / 0.010
let zero_shift_mv = ($zero_3.6 - $zero_3.0) * 1000
let shift_lsb = abs($zero_3.6 - $zero_3.0 + 127 * ($step_3.6 - $step_3.0)) / 0.010
print step_mv_3v0
print step_mv_3v3
print step_mv_3v6
print error127_lsb_3v0
print error127_lsb_3v6
print change127_lsb
print zero_shift_mv
print shift_lsb
.endc
.end
