v2i gain, linearity, zero codes, output resistance, compliance and supply shift

* supplies and bench levels
VDD vdda 0 {vdd}
VRST vrst 0 0.4
VOUT out 0 0.4
VSLEEP sleep 0 0
VSLEEPB sleepb 0 {vdd}
IDRV idrv 0 2u
VISRC isrc 0 0.5

XV2I vdda 0 out vrst idrv sleep sleepb isrc v2i

.options method=gear reltol=1e-4
.save i(visrc) i(vdd) v(idrv)

.control
set num_threads=1

* current against code, ISRC at 0.5 V
dc vout 0.4 1.67 0.01
let isrc_a = i(visrc)
let n = length(isrc_a)
let i0 = isrc_a[0]
let i1 = isrc_a[1]
let i2 = isrc_a[2]
let i127 = isrc_a[n-1]
let g_ms = (i127 - i0)/1.27*1e3
let lsb = (i127 - i0)/127
let steps = isrc_a[1,n-1] - isrc_a[0,n-2]
let dnl = steps/lsb - 1
let dnl_lsb = vecmax(abs(dnl))
let code0_ua = i0*1e6
let code1_ua = i1*1e6
let code2_ua = i2*1e6
let code127_ua = i127*1e6
let idd = -i(vdd)
let overhead = idd - isrc_a
let quiescent_ua = overhead[0]*1e6
let overhead_127_ua = overhead[n-1]*1e6
let ref_share_pct = (overhead[n-1] - overhead[0])/i127*100
print g_ms dnl_lsb code0_ua code1_ua code2_ua code127_ua
set g_value = "$&g_ms"
let idrv_v = v(idrv)[0]
print quiescent_ua overhead_127_ua ref_share_pct idrv_v

* output resistance at code 127, ISRC 1.0 to 1.5 V
alter vout dc = 1.67
dc visrc 0.5 2.5 0.01
let io = i(visrc)
meas dc ir10 find io at=1.0
meas dc ir15 find io at=1.5
let rout_mohm = 0.5/(ir10 - ir15)/1e6
print rout_mohm

* compliance at VDDA 3.0 V, full trim
alter vdd dc = 3.0
alter vout dc = 1.74
dc visrc 0.5 2.5 0.01
let io = i(visrc)
meas dc ic05 find io at=0.5
meas dc ic22 find io at=2.2
meas dc ic245 find io at=2.45
let full_trim_ua = ic05*1e6
let compliance_ua = abs(ic05 - ic22)*1e6
let compliance_055_ua = abs(ic05 - ic245)*1e6
print full_trim_ua compliance_ua compliance_055_ua

* the same at 1.61 mA, the full-trim current with G 20% high
let out_hi = 0.4 + 1.61/$g_value
alter vout dc = $&out_hi
print out_hi
dc visrc 0.5 2.5 0.01
let io = i(visrc)
meas dc ih05 find io at=0.5
meas dc ih245 find io at=2.45
let high_ua = ih05*1e6
let compliance_high_ua = abs(ih05 - ih245)*1e6
print high_ua compliance_high_ua

* supply shift of the code-127 current, ISRC at 1.3 V
alter vout dc = 1.67
alter visrc dc = 1.3
dc vdd 3.0 3.6 0.6
let is = i(visrc)
let supply_shift_ua = abs(is[1] - is[0])*1e6
print supply_shift_ua
.endc
.end
