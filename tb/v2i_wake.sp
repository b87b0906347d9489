v2i sleep current, wake settling into the dump, and current edges into the electrode model

* supplies and bench levels, code 127
VDD vdda 0 {vdd}
VRST vrst 0 0.4
VOUT out 0 1.67

* SLEEP falls at 10 us; the bias block's IDRV sink wakes with it
VSLEEP sleep 0 PWL(0 {vdd} 10u {vdd} 10.005u 0)
VSLEEPB sleepb 0 PWL(0 0 10u 0 10.005u {vdd})
BIDRV idrv 0 I = 2u*(1 - v(sleep)/{vdd})

XV2I vdda 0 out vrst idrv sleep sleepb isrc v2i

* H-bridge stand-in: dump until 50 us, electrode from 50 to 370 us, then dump again.
* The electrode switch closes 100 ns before the dump opens, so that ISRC is never left open.
VM isrc isrc_m 0
SX isrc_m 0 cx 0 swx
SA isrc_m e1 ca 0 swx
VCX cx 0 PWL(0 1 50.1u 1 50.105u 0 370u 0 370.005u 1)
VCA ca 0 PWL(0 0 50u 0 50.005u 1 370.1u 1 370.105u 0)
.model swx sw vt=0.5 vh=0 ron=20 roff=1e10
RL e1 e2 1k
CL e2 0 1u

.options method=gear reltol=1e-4
.save i(vdd) i(vm) v(vdda) v(e1) v(e2) v(isrc)

.control
set num_threads=1
tran 10n 420u 0 100n uic

* sleep current, before the wake
let idd = -i(vdd)
meas tran sleep_a avg idd from=2u to=9u
let sleep_na = sleep_a*1e9
let sleep_nw = sleep_a*v(vdda)[0]*1e9

* settling into the dump, 1% band around the value 40 us after the wake
let isrc_a = i(vm)
meas tran i_dump find isrc_a at=49.9u
let band = abs(isrc_a - i_dump) - 0.01*i_dump
meas tran t_last when band=0 cross=LAST from=10u to=49.9u
let wake_settle_us = (t_last - 10u)*1e6

* edges and spike into the electrode model
let iload = (v(e1) - v(e2))/1k
meas tran i_start find iload at=60u
meas tran i_end find iload at=369.9u
meas tran t_r10 when iload=0.1*i_start rise=1 from=49u
meas tran t_r90 when iload=0.9*i_start rise=1 from=49u
meas tran t_f90 when iload=0.9*i_end fall=1 from=369u
meas tran t_f10 when iload=0.1*i_end fall=1 from=369u
meas tran i_peak max iload from=50u to=70u
let rise_us = (t_r90 - t_r10)*1e6
let fall_us = (t_f10 - t_f90)*1e6
let spike_pct = (i_peak - i_start)/i_start*100
let phase_ua = i_start*1e6
let phase_droop_ua = abs(i_start - i_end)*1e6
print sleep_na sleep_nw wake_settle_us rise_us fall_us spike_pct phase_ua phase_droop_ua

* wake at codes 10 and 1, 1% band around the current at the end of the phase
* The mirror gate slews from VDDA on the reference current alone, so small codes are slow.
* A current still outside the band 40 us after the wake is printed as 40.
alter vout dc = 0.5
tran 10n 420u 0 100n uic
let isrc_a = i(vm)
let iload = (v(e1) - v(e2))/1k
meas tran final_10 find iload at=369.9u
meas tran late_10 find isrc_a at=49.9u
let band = abs(isrc_a - final_10) - 0.01*final_10
let wake_settle_code10_us = 40
if abs(late_10 - final_10) < 0.01*final_10
  meas tran t_code10 when band=0 cross=LAST from=10u to=49.9u
  let wake_settle_code10_us = (t_code10 - 10u)*1e6
end
let phase_code10_ua = final_10*1e6
print wake_settle_code10_us phase_code10_ua

alter vout dc = 0.41
tran 10n 420u 0 100n uic
let isrc_a = i(vm)
let iload = (v(e1) - v(e2))/1k
meas tran final_1 find iload at=369.9u
meas tran late_1 find isrc_a at=49.9u
let band = abs(isrc_a - final_1) - 0.01*final_1
let wake_settle_code1_us = 40
if abs(late_1 - final_1) < 0.01*final_1
  meas tran t_code1 when band=0 cross=LAST from=10u to=49.9u
  let wake_settle_code1_us = (t_code1 - 10u)*1e6
end
let phase_code1_ua = final_1*1e6
print wake_settle_code1_us phase_code1_ua
.endc
.end
