ota offset over the trim codes and the supply

* supplies and bench levels
VDD vdda 0 {vdd}
VRSTS vrst_s 0 0.4
RRST vrst_s inp 1k
VSLEEP sleep 0 0
VSLEEPB sleepb_s 0 {vdd}
RSLEEPB sleepb_s sleepb 1k
IB ibias 0 2u

* trim bits, true and complement
VT0 t0_s 0 0
VT1 t1_s 0 0
VT2 t2_s 0 0
VT3 t3_s 0 {vdd}
VT0B t0b_s 0 {vdd}
VT1B t1b_s 0 {vdd}
VT2B t2b_s 0 {vdd}
VT3B t3b_s 0 0
RT0 t0_s t0 1k
RT1 t1_s t1 1k
RT2 t2_s t2 1k
RT3 t3_s t3 1k
RT0B t0b_s t0b 1k
RT1B t1b_s t1b 1k
RT2B t2b_s t2b 1k
RT3B t3b_s t3b 1k

* unity gain, OUT wired to INN
XDUT vdda 0 inp out out ibias sleep sleepb t0 t1 t2 t3 t0b t1b t2b t3b ota

.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-8
.nodeset v(out)=0.4 v(xdut.mir)=0.6 v(xdut.ncas)=0.8 v(xdut.fa)=0.17 v(xdut.fb)=0.17
.nodeset v(xdut.tail)=1.1 v(xdut.pcas)=2.1 v(ibias)=2.25
.save v(out) v(inp) v(vdda) i(vdd)

.control
set num_threads=1

* code sweep at the corner supply
op
let vhigh = v(vdda)
set vhigh = $&vhigh
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vhigh = $vhigh
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8)
  let h0 = b0*vhigh
  let h1 = b1*vhigh
  let h2 = b2*vhigh
  let h3 = b3*vhigh
  let l0 = vhigh - h0
  let l1 = vhigh - h1
  let l2 = vhigh - h2
  let l3 = vhigh - h3
  alter vt0 dc = $&h0
  alter vt1 dc = $&h1
  alter vt2 dc = $&h2
  alter vt3 dc = $&h3
  alter vt0b dc = $&l0
  alter vt1b dc = $&l1
  alter vt2b dc = $&l2
  alter vt3b dc = $&l3
  op
  let offset = 1000*(v(out) - v(inp))
  echo "offset_mv_c$code = $&offset"
  let supply_ua = -1e6*i(vdd)
  set supply_c$code = $&supply_ua
end

* supply current must not follow the code
let supply_c0 = $supply_c0
let supply_c8 = $supply_c8
let supply_c15 = $supply_c15
let supply_change_na = 1000*abs(supply_c15 - supply_c0)
echo "ivdda_ua = $&supply_c8"
echo "ivdda_change_na = $&supply_change_na"

* code 1000 at both supply ends
foreach supply 3.0 3.6
  alter vdd dc = $supply
  alter vsleepb dc = $supply
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vt3 dc = $supply
  alter vt0b dc = $supply
  alter vt1b dc = $supply
  alter vt2b dc = $supply
  alter vt3b dc = 0
  op
  let offset = 1000*(v(out) - v(inp))
  if $supply = 3.0
    echo "offset_mv_3v0 = $&offset"
    set offset_low = $&offset
  else
    echo "offset_mv_3v6 = $&offset"
    set offset_high = $&offset
  end
end
let offset_low = $offset_low
let offset_high = $offset_high
let offset_shift_mv = abs(offset_high - offset_low)
echo "offset_shift_mv = $&offset_shift_mv"
.endc
.end
