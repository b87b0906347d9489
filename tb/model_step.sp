gadwall-ramp model step run: RESET then 8 transfers at 100 kHz, at each VDDA the model needs
.param trim = 8
.include $ROOT/tb/model_step_phases.inc
.include $ROOT/tb/core_fixture.inc
.include $ROOT/tb/core_start.inc

.options method=gear reltol=1e-4
.csparam first = {first_step}
.csparam last = {hold_start}
.csparam stop_at = {hold_start + 1u}

* OUT is read against 0.400 V + 10.0 mV a transfer, 0.2 us before each transfer begins
* (ph1 closed for 5 us) and 0.2 us before the hold. The model bench types in its supplies
* and, for the transistor ramp at typ, the 127 transfers of tb/model_ramp_phases.inc.
.control
set num_threads=1
save v(out)
let period = 10e-6
let transfers = (last - first) / period
foreach supply 3.0 3.6
  alter @vvdda[pwl] = [ 0 $supply 1 $supply ]
  tran 20n $&stop_at 0 1u
  let index = 0
  while index <= transfers + 0.5
    let at = first + index * period - 0.2e-6
    meas tran level find v(out) at=$&at
    let error_mv = (level - 0.4 - index * 0.01) * 1000
    echo "level $supply $&index $&error_mv"
    let index = index + 1
  end
  destroy
end
.endc
.end
