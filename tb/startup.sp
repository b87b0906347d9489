bias start-up from supply ramp and from wake

* supply and sleep lines
VDDA vdda 0 pwl(0 0 5u {vdd})
VIB vdda vdda_b 0
VSL sleep_s 0 pwl(0 0 40u 0 40.005u {vdd} 60u {vdd} 60.005u 0)
VSLB sleepb_s 0 pwl(0 0 5u {vdd} 40u {vdd} 40.005u 0 60u 0 60.005u {vdd})
RSL sleep_s sleep 1k
RSLB sleepb_s sleepb 1k

XDUT vdda_b 0 sleep sleepb 0 iota ibuf vdda_b bias

* consumer diodes
XLA da da vdda vdda sg13_hv_pmos w=2u l=1u ng=1
VIA da iota 0
XLB db db vdda vdda sg13_hv_pmos w=2u l=1u ng=1
VIBF db ibuf 0

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(VIA) i(VIBF) i(VIB)
tran 10n 100u 0 20n
let ia = i(VIA)
let ib = i(VIBF)
let isup = i(VIB)

* final values, awake and asleep
meas tran ia_ramp avg ia from=35u to=39u
meas tran ia_final avg ia from=95u to=100u
meas tran ib_final avg ib from=95u to=100u
meas tran isup_on avg isup from=35u to=39u
meas tran isup_sleep avg isup from=50u to=59u

* last exit from the 5 % band; IOTA starts at zero in both windows, so a crossing always exists
let band_ramp = abs(ia / ia_ramp - 1) - 0.05
let band_wake = abs(ia / ia_final - 1) - 0.05
meas tran t_ramp when band_ramp=0 cross=LAST from=0 to=39u
meas tran t_wake when band_wake=0 cross=LAST from=60u to=100u

* a bias that settles before the ramp ends counts as zero
let ramp_us = (t_ramp - 5u) * 1e6
if ramp_us < 0
  let ramp_us = 0
end
let wake_us = (t_wake - 60.005u) * 1e6
let start_us = max(ramp_us, wake_us)
let iota_ua = ia_final * 1e6
let ibuf_ua = ib_final * 1e6
let bias_ua = isup_on * 1e6
let ivdda_sleep_na = isup_sleep * 1e9

* a bias resting at zero current has no meaningful settling time
if ia_ramp < 0.3u
  let start_us = 1000
end
if ia_final < 0.3u
  let start_us = 1000
end
print start_us
print ramp_us
print wake_us
print iota_ua
print ibuf_ua
print bias_ua
print ivdda_sleep_na
.endc
.end
