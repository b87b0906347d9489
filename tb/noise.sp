gadwall-ramp noise bench: kT/C of Cs from .noise, core held in ph1 and in ph2
.param trim = 8
.param vshift = 0.6

* phase pins at DC levels, through the pad resistance of the other benches
VPPH1 ph1_s 0 dc 0
RPPH1 ph1_s ph1 1k
VPPH1E ph1e_s 0 dc 0
RPPH1E ph1e_s ph1e 1k
VPPH2 ph2_s 0 dc 0
RPPH2 ph2_s ph2 1k
VPPH2E ph2e_s 0 dc 0
RPPH2E ph2e_s ph2e 1k
VPRST rst_s 0 dc 0
RPRST rst_s rst 1k
VPSLEEP sleep_s 0 dc 0
RPSLEEP sleep_s sleep 1k
VPSLEEP_BUF sleep_buf_s 0 dc 0
RPSLEEP_BUF sleep_buf_s sleep_buf 1k

.include $ROOT/tb/core_fixture.inc

* DC path for the integrator
* With S5 open, int has no DC path to vg and the operating point would rail. The 1 TH
* inductor closes the OTA around int - vshift at DC only, so int rests at about 1.0 V,
* and it is open and noiseless at every frequency the figures use.
LDC xcore.vg drv 1T
EDC drv 0 int shift 1
VSHIFT shift 0 {vshift}

* check devices, apart from the core
* A kit's MOS model can give a fully-on switch negative thermal noise, which makes .noise
* read low or nan. A lone S3 passing VRST into an ideal 250 fF, and one leg of the bias's
* poly resistor, should each give kT/C.
VCHK_G chk_g 0 {vdd}
VCHK_S chk_s 0 dc 0.4 ac 1
XCHK_SW chk_s chk_g chk_sw 0 sg13_hv_nmos w=0.6u l=0.45u
CCHK_SW chk_sw 0 250f
VCHK_R chk_r 0 dc 0.3 ac 1
XCHK_R chk_r chk_rp 0 rppd w=0.5u l=82u b=0
CCHK_R chk_rp 0 250f

* the run's temperature, for kT/C
BKELVIN kelvin 0 v = temper + 273.15

* starting point
* The operating point in ph2 failed from scratch (gmin and source stepping gave up on
* vrst), so the bias, OTA and buffer start from their ph1 levels at typical. At slow_cold
* the ph1 point still fails on vref, with these or without them.
.nodeset v(xbias.pb)={vdd-0.83} v(xbias.nb)=0.58 v(xbias.ncas)=1.35 v(xbias.nk)=0.58
+ v(xbias.ns)=0.062 v(xbias.no1)=0.58 v(xbias.no2)=0.58 v(xbias.st)=0
.nodeset v(xcore.xota_tail)=1.09 v(xcore.xota_fa)=0.16 v(xcore.xota_fb)=0.16
+ v(xcore.xota_mir)=0.58 v(xcore.xota_ncas)=0.78 v(xcore.xota_pcas)={vdd-0.92}
+ v(xcore.xota_pa)={vdd-0.17} v(xcore.xota_pb)={vdd-0.17} v(xcore.xota_pfoot)={vdd-0.17}
.nodeset v(xbuf.tail)=1.57 v(xbuf.n1)=0.57 v(xbuf.n3)=0.58
.nodeset v(xcore.vg)=0.4 v(int)={0.4 + vshift} v(out)={0.4 + vshift} v(drv)=0.4

.options method=gear reltol=1e-4
.csparam vdd_level = {vdd}
.csparam vddd_level = {vddd}
.csparam vshift_level = {vshift}

.control
set num_threads=1
alter @vvdda[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
alter @vvddd[pwl] = [ 0 $&vddd_level 1 $&vddd_level ]
alter @vref[pwl] = [ 0 0.32 1 0.32 ]
alter @vrst[pwl] = [ 0 0.4 1 0.4 ]

* ph1: S1 and S3 closed
* Every analysis opens a new plot, so each level and figure is kept as a variable.
alter vpph1 dc = $&vddd_level
alter vpph1e dc = $&vddd_level
op
let ktc = sqrt(1.380649e-23 * v(kelvin) / 250e-15) * 1e6
let int_error = abs(v(int) - 0.4 - $&vshift_level)
let vg_error = abs(v(xcore.vg) - 0.4)
let plate_error = max(abs(v(xcore.cs_top) - 0.4), abs(v(xcore.cs_bot) - 0.32))
let bias_level = v(xbias.ns)
set ktc_uv = "$&ktc"
set ph1_check = ( "$&int_error" "$&vg_error" "$&plate_error" "$&bias_level" )

* The band starts at 1 kHz, below which noise moves every step of a conversion alike,
* and ends at 10 GHz, where the density is at least 80 times below its plateau. The decade
* above added under 1% at typ.
noise v(xcore.cs_top, xcore.cs_bot) vchk_s dec 20 1k 10g
let total = onoise_total * 1e6
set noise_ph1_uv = "$&total"
noise v(chk_sw) vchk_s dec 20 1k 10g
let total = onoise_total * 1e6
set switch_uv = "$&total"
noise v(chk_rp) vchk_r dec 20 1k 10g
let total = onoise_total * 1e6
set rppd_uv = "$&total"

* ph2: S2 and S4 closed
alter vpph1 dc = 0
alter vpph1e dc = 0
alter vpph2 dc = $&vddd_level
alter vpph2e dc = $&vddd_level
op
let int_error = abs(v(int) - 0.4 - $&vshift_level)
let vg_error = abs(v(xcore.vg) - 0.4)
let plate_error = max(abs(v(xcore.cs_top) - v(xcore.vg)), abs(v(xcore.cs_bot)))
let bias_level = v(xbias.ns)
set ph2_check = ( "$&int_error" "$&vg_error" "$&plate_error" "$&bias_level" )
noise v(xcore.cs_top, xcore.cs_bot) vchk_s dec 20 1k 10g
let total = onoise_total * 1e6
set noise_ph2_uv = "$&total"
noise v(xcore.cs_top, xcore.cs_bot) vchk_s dec 20 1 1k
let total = onoise_total * 1e6
set flicker_ph2_uv = "$&total"

* referred to int and OUT through Cs/Cf = 1/32
let switch_ktc_ratio = $switch_uv / $ktc_uv
let rppd_ktc_ratio = $rppd_uv / $ktc_uv
let noise_step_uv = sqrt($noise_ph1_uv^2 + $noise_ph2_uv^2) / 32
let noise_code127_uv = noise_step_uv * sqrt(127)

* figures only from the intended operating points, with the bias running
* int and vg within 20 mV, Cs's plates within 10 mV, the bias resistor above 30 mV
set op_ok = 1
if $ph1_check[1] > 0.02 | $ph1_check[2] > 0.02 | $ph1_check[3] > 0.01 | $ph1_check[4] < 0.03
  set op_ok = 0
end
if $ph2_check[1] > 0.02 | $ph2_check[2] > 0.02 | $ph2_check[3] > 0.01 | $ph2_check[4] < 0.03
  set op_ok = 0
end
if $op_ok = 1
  echo "ktc_uv = $ktc_uv"
  echo "switch_ktc_ratio = $&switch_ktc_ratio"
  echo "rppd_ktc_ratio = $&rppd_ktc_ratio"
  echo "noise_ph1_uv = $noise_ph1_uv"
  echo "noise_ph2_uv = $noise_ph2_uv"
  echo "flicker_ph2_uv = $flicker_ph2_uv"
  echo "noise_step_uv = $&noise_step_uv"
  echo "noise_code127_uv = $&noise_code127_uv"
else
  echo "operating point missed, noise figures withheld: ph1 $ph1_check, ph2 $ph2_check"
end
.endc
.end
