ota loop gain in transfer and reset, output headroom at 0.38 V

* supplies and bench levels
VDD vdda 0 {vdd}
VRSTS vrst_s 0 0.4
RRST vrst_s vrst 1k
VREFS vref_s 0 0.32
RREF vref_s vref 1k
VSLEEP sleep_s 0 0
RSLEEP sleep_s sleep 1k
VSLEEPB sleepb_s 0 {vdd}
RSLEEPB sleepb_s sleepb 1k
VHI hi 0 {vdd}
RHI hi vhi 1k

* trim 1000
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
RT3 vhi t3 1k
RT0B vhi t0b 1k
RT1B vhi t1b 1k
RT2B vhi t2b 1k
VT3B t3b 0 0

* transfer: Cf from vg to int, Cs on vg through S4, bottom plate to VSS through S2
XOTAT vdda 0 vrst inn_t out_t ibias_t sleep sleepb t0 t1 t2 t3 t0b t1b t2b t3b ota
IBT ibias_t 0 2u
VINJT inn_t vg_t dc 0 ac 1
XCFT0 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT1 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT2 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT3 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT4 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT5 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT6 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT7 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT8 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT9 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT10 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT11 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT12 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT13 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT14 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT15 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT16 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT17 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT18 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT19 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT20 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT21 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT22 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT23 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT24 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT25 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT26 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT27 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT28 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT29 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT30 vg_t out_t cap_cmim w=12.86u l=12.86u
XCFT31 vg_t out_t cap_cmim w=12.86u l=12.86u
CWT out_t 0 100f  ; Cf bottom-plate wire load estimate
XBUFT out_t 0 cap_cmim w=5.7u l=5.7u  ; buffer input gate, about 50 fF
XCINTT out_t 0 cap_cmim w=25.8u l=25.8u  ; the 1 pF load on int in ramp_core
XS4T vg_t vhi cst_t 0 sg13_hv_nmos w=0.6u l=0.45u ng=1
XS3T cst_t 0 vrst 0 sg13_hv_nmos w=0.6u l=0.45u ng=1
XCST cst_t csb_t cap_cmim w=12.86u l=12.86u
CWST csb_t 0 7f  ; Cs bottom-plate wire load estimate
XS2T csb_t vhi 0 0 sg13_hv_nmos w=0.6u l=0.45u ng=1
XS1NT csb_t 0 vref 0 sg13_hv_nmos w=0.6u l=0.45u ng=1
XS1PT csb_t vhi vref vdda sg13_hv_pmos w=1.2u l=0.45u ng=1
XS5NT out_t 0 mid_t 0 sg13_hv_nmos w=0.6u l=0.45u ng=1
XS5PT out_t vhi mid_t vdda sg13_hv_pmos w=1.2u l=0.45u ng=1
XS5ST mid_t 0 vg_t 0 sg13_hv_nmos w=0.6u l=0.45u ng=1
XS5HT mid_t vhi vrst 0 sg13_hv_nmos w=0.6u l=0.45u ng=1

* DC servo holds int at VRST plus vshift and is open at loop frequencies
LDC vg_t drv_t 1T
EDC drv_t 0 out_t shift 1
VSHIFT shift 0 0.6

* reset: S5 closed from int to vg, Cs parked between VRST and VREF
XOTAR vdda 0 vrst inn_r out_r ibias_r sleep sleepb t0 t1 t2 t3 t0b t1b t2b t3b ota
IBR ibias_r 0 2u
VINJR inn_r vg_r dc 0 ac 1
XCFR0 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR1 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR2 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR3 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR4 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR5 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR6 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR7 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR8 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR9 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR10 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR11 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR12 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR13 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR14 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR15 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR16 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR17 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR18 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR19 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR20 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR21 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR22 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR23 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR24 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR25 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR26 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR27 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR28 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR29 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR30 vg_r out_r cap_cmim w=12.86u l=12.86u
XCFR31 vg_r out_r cap_cmim w=12.86u l=12.86u
CWR out_r 0 100f  ; Cf bottom-plate wire load estimate
XBUFR out_r 0 cap_cmim w=5.7u l=5.7u  ; buffer input gate, about 50 fF
XCINTR out_r 0 cap_cmim w=25.8u l=25.8u  ; the 1 pF load on int in ramp_core
XS4R vg_r 0 cst_r 0 sg13_hv_nmos w=0.6u l=0.45u ng=1
XS3R cst_r vhi vrst 0 sg13_hv_nmos w=0.6u l=0.45u ng=1
XCSR cst_r csb_r cap_cmim w=12.86u l=12.86u
CWSR csb_r 0 7f  ; Cs bottom-plate wire load estimate
XS2R csb_r 0 0 0 sg13_hv_nmos w=0.6u l=0.45u ng=1
XS1NR csb_r vhi vref 0 sg13_hv_nmos w=0.6u l=0.45u ng=1
XS1PR csb_r 0 vref vdda sg13_hv_pmos w=1.2u l=0.45u ng=1
XS5NR out_r vhi mid_r 0 sg13_hv_nmos w=0.6u l=0.45u ng=1
XS5PR out_r 0 mid_r vdda sg13_hv_pmos w=1.2u l=0.45u ng=1
XS5SR mid_r vhi vg_r 0 sg13_hv_nmos w=0.6u l=0.45u ng=1
XS5HR mid_r 0 vrst 0 sg13_hv_nmos w=0.6u l=0.45u ng=1

* saturation replicas of the output sink and cascode, sizes as in the ota
* VDSsat is the drain voltage at which a replica, held at the gate-source and
* source-bulk voltages of its ota device, carries 2% less than its saturation line
* (a straight line through its currents at 0.5 and 0.7 V)
ERSG rsg 0 xotat.mir 0 1
XRSINK rd rsg 0 0 sg13_hv_nmos w=48u l=2u ng=6
VRCG rcg 0 0.5
VRCB rcb 0 -0.2
XRCAS rdc rcg 0 rcb sg13_hv_nmos w=20u l=1u ng=4
VRD rd 0 0.5
ERDC rdc 0 rd 0 1

.options method=gear reltol=1e-4
* the transfer half needs a starting point at slow process corners
.nodeset v(out_t)=1.0 v(vg_t)=0.4 v(inn_t)=0.4 v(drv_t)=0.4
.nodeset v(xotat.mir)=0.6 v(xotat.ncas)=0.8 v(xotat.fa)=0.17 v(xotat.fb)=0.17
.nodeset v(xotat.tail)=1.1 v(xotat.pcas)=2.1 v(ibias_t)=2.25
.nodeset v(out_r)=0.4 v(vg_r)=0.4 v(inn_r)=0.4 v(mid_r)=0.4
.nodeset v(xotar.mir)=0.6 v(xotar.ncas)=0.8 v(xotar.fa)=0.17 v(xotar.fb)=0.17
.nodeset v(xotar.tail)=1.1 v(xotar.pcas)=2.1 v(ibias_r)=2.25
.save v(vg_t) v(inn_t) v(out_t) v(vg_r) v(inn_r) v(out_r) v(xotat.fb) v(xotat.mir) v(xotat.ncas) v(rd) i(vrd) i(erdc)

.control
set num_threads=1

* operating points, figures below are printed only if int lands where asked
op
let out_dc = v(out_t)
let out_rst = v(out_r)
echo "out_transfer_v = $&out_dc"
echo "out_reset_v = $&out_rst"
set op_ok = 0
if abs(out_dc - 1.0) < 0.02 & abs(out_rst - 0.4) < 0.02
  set op_ok = 1
end

* loop gain, injected between vg and INN
ac dec 40 1 1g
let a_ol = -v(out_t)/v(inn_t)
let a_db = db(a_ol)
let loopt = -v(vg_t)/v(inn_t)
let loopt_db = db(loopt)
let loopt_ph = 180/pi*cph(loopt)
let loopr = -v(vg_r)/v(inn_r)
let loopr_db = db(loopr)
let loopr_ph = 180/pi*cph(loopr)
meas ac gain_1v0_db find a_db at=1
meas ac f_t when loopt_db=0 fall=1
meas ac ph_t find loopt_ph at=f_t
meas ac f_r when loopr_db=0 fall=1
meas ac ph_r find loopr_ph at=f_r
let pm_transfer_deg = 180 + ph_t
let pm_reset_deg = 180 + ph_r
let pm_deg = min(pm_transfer_deg, pm_reset_deg)
let ugf_mhz = f_t/1e6
let ugf_reset_mhz = f_r/1e6
if $op_ok = 1
  echo "pm_deg = $&pm_deg"
  echo "pm_transfer_deg = $&pm_transfer_deg"
  echo "pm_reset_deg = $&pm_reset_deg"
  echo "gain_db = $&gain_1v0_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "ugf_reset_mhz = $&ugf_reset_mhz"
else
  echo "operating point missed, loop figures withheld"
end

* open-loop gain at both ends of the int range
alter vshift dc = 0.0
op
let out_040 = v(out_t)
set ok_040 = 0
if abs(out_040 - 0.4) < 0.02
  set ok_040 = 1
end
ac dec 10 1 10
let a_040 = db(-v(out_t)/v(inn_t))
meas ac gain_040 find a_040 at=1
if $ok_040 = 1
  echo "gain_040_db = $&gain_040"
end
set gain_low = "$&gain_040"
alter vshift dc = 1.34
op
let out_174 = v(out_t)
set ok_174 = 0
if abs(out_174 - 1.74) < 0.02
  set ok_174 = 1
end
ac dec 10 1 10
let a_174 = db(-v(out_t)/v(inn_t))
meas ac gain_174 find a_174 at=1
if $ok_174 = 1
  echo "gain_174_db = $&gain_174"
end
if $ok_040 = 1 & $ok_174 = 1
  let gain_min = gain_174
  if $gain_low < gain_174
    let gain_min = $gain_low
  end
  echo "gain_min_db = $&gain_min"
end

* int at 0.38 V
alter vshift dc = -0.02
op
let out_low = v(out_t)
let vds_sink = v(xotat.fb)
let vgs_cas = v(xotat.ncas) - v(xotat.fb)
let vds_cas = v(out_t) - v(xotat.fb)
let vbs_cas = -v(xotat.fb)
echo "out_low_v = $&out_low"
set low_ok = 0
if abs(out_low - 0.38) < 0.005
  set low_ok = 1
end
set vds_sink_op = $&vds_sink
set vds_cas_op = $&vds_cas
alter vrcg dc = $&vgs_cas
alter vrcb dc = $&vbs_cas

* replica sweeps for VDSsat
dc vrd 0 0.8 0.002
let i_sink = -i(vrd)
let i_cas = -i(erdc)
meas dc is5 find i_sink at=0.5
meas dc is7 find i_sink at=0.7
meas dc ic5 find i_cas at=0.5
meas dc ic7 find i_cas at=0.7
let r_sink = i_sink/(is5 + (v(rd) - 0.5)*(is7 - is5)/0.2)
let r_cas = i_cas/(ic5 + (v(rd) - 0.5)*(ic7 - ic5)/0.2)
meas dc vsat_sink when r_sink=0.98 cross=1
meas dc vsat_cas when r_cas=0.98 cross=1
let vds_sink = $vds_sink_op
let vds_cas = $vds_cas_op
let margin_sink = vds_sink - vsat_sink
let margin_cas = vds_cas - vsat_cas
let sink_margin_v = min(margin_sink, margin_cas)
echo "vdsat_sink_v = $&vsat_sink"
echo "vdsat_cascode_v = $&vsat_cas"
echo "vds_sink_v = $&vds_sink"
echo "vds_cascode_v = $&vds_cas"
if $low_ok = 1
  echo "sink_margin_v = $&sink_margin_v"
else
  echo "int missed 0.38 V, margin withheld"
end
.endc
.end
