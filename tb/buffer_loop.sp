buffer loop gain in unity gain with bias and 2 pF

* supplies and control
VDDA vdda 0 {vdd}
VIB vdda vdda_b 0
VSL sleep_s 0 0
VSLB sleepb_s 0 {vdd}
RSL sleep_s sleep 1k
RSLB sleepb_s sleepb 1k

XBIAS vdda 0 sleep sleepb vdda iota ibuf vdda bias
XLA iota iota vdda vdda sg13_hv_pmos w=2u l=1u ng=1

* buffer, loop broken at INN by series voltage injection into a gate
.param lvl=0.40
VIN inp_s 0 dc {lvl}
RIN inp_s inp 1k
XDUT vdda_b 0 inp inn out ibuf sleep sleepb 0 buffer
VINJ inn out dc 0 ac 1
XCL out 0 cap_cmim w=36.5u l=36.5u

* replica of the buffer tail XMT for its VSDsat, same size and gate
VREP vdda drep 0
XREP drep ibuf vdda vdda sg13_hv_pmos w=8u l=2u ng=2

* The bias has a zero-current state and the loop a latched one, so Newton starts from a
* guess at every node of the bias and the buffer. With it the point converges directly at
* the three corners and the six crossings of tb/crossings.toml. With the guess on the
* bias's nb, pb and ncas alone, slow_cold (and later fs at -20 C, and ss with bcs
* passives) fell back to ngspice's transient operating point. With the bias's driver
* branch drawn, fast_hot fell back to it again and lost the loop, with that branch off or
* on, until Newton had more iterations and source steps (itl1, itl6). The branch is on
* here, into VDDA, so that none of its nodes floats.
.nodeset v(xbias.nb)=0.62 v(xbias.nk)=0.62 v(xbias.no1)=0.62 v(xbias.no2)=0.62 v(xbias.nx)=0.62
+ v(xbias.pb)={vdd-0.9} v(xbias.st)=0 v(xbias.ncas)=1.45
+ v(xbias.ns)=0.06 v(xbias.r1)=0.04 v(xbias.r2)=0.02 v(ibuf)={vdd-0.8} v(iota)={vdd-0.9}
+ v(xbias.no3)=0.62 v(xbias.no3s)=0.62
+ v(out)={lvl} v(inn)={lvl} v(xdut.tail)={lvl+0.68} v(xdut.n1)=0.6 v(xdut.n3)=0.6 v(xdut.nz)=0.6

.options method=gear reltol=1e-4 itl1=1000 itl6=500
.control
set num_threads=1

* INP = 0.40 V, offset and open-loop gain
op
let offset_mv = (v(out) - v(inp)) * 1e3
let buffer_ua = i(VIB) * 1e6
ac dec 40 1 1g
let lg = -v(out) / v(inn)
let lg_db = db(lg)
let lg_ph = cph(lg) * 180 / pi
meas ac gain_db find lg_db at=1
meas ac fu when lg_db = 0 fall=1
meas ac ph_u find lg_ph at=fu
let pm_040 = 180 + ph_u
let fu_mhz = fu / 1e6

* INP = 1.00 V
alterparam lvl=1.00
reset
ac dec 40 1 1g
let lg = -v(out) / v(inn)
let lg_db = db(lg)
let lg_ph = cph(lg) * 180 / pi
meas ac fu when lg_db = 0 fall=1
meas ac ph_u find lg_ph at=fu
let pm_100 = 180 + ph_u

* INP = 1.74 V, also the tail's VSD
alterparam lvl=1.74
reset
op
let tail_vsd = v(vdda) - v(xdut.tail)
ac dec 40 1 1g
let lg = -v(out) / v(inn)
let lg_db = db(lg)
let lg_ph = cph(lg) * 180 / pi
meas ac fu when lg_db = 0 fall=1
meas ac ph_u find lg_ph at=fu
let pm_174 = 180 + ph_u

* replica VSDsat: the VSD at which its current is 95 % of the value at 1.0 V
dc vrep 0 1.2 0.005
let irep = -i(vrep)
meas dc isat find irep at=1.0
let ratio = irep / isat
meas dc tail_vsdsat when ratio = 0.95 rise=1
let tail_margin_v = op2.tail_vsd - tail_vsdsat

let pm_all = vector(3)
let pm_all[0] = ac1.pm_040
let pm_all[1] = ac2.pm_100
let pm_all[2] = ac3.pm_174
let pm_deg = vecmin(pm_all)
let offset_mv = op1.offset_mv
let gain_db = ac1.gain_db
let fu_mhz = ac1.fu_mhz
let buffer_ua = op1.buffer_ua
let tail_vsd = op2.tail_vsd
let pm_040 = ac1.pm_040
let pm_100 = ac2.pm_100
let pm_174 = ac3.pm_174
print pm_deg
print pm_040
print pm_100
print pm_174
print fu_mhz
print gain_db
print offset_mv
print buffer_ua
print tail_vsd
print tail_vsdsat
print tail_margin_v
.endc
.end
