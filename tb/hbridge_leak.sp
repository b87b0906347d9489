hbridge: DC current into the electrode pins in dis, asleep and without VDDD

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VOFF vdd_off 0 0

* The VDDD-absent copy ramps its own VDDA from 0 V, so its sleep shifter takes its
* power-up state rather than whatever the operating point picks.
VDDAN vdda_n 0 pwl(0 0 10u {vdd})

* logic levels
VHI hi 0 {vddd}
VLO lo 0 0

* An asleep source still leaks, and with SX open nothing pulls ISRC down, so ISRC is
* tied to VDDA here. That puts the full supply across SA and SB.

* dis, awake
XD0 vdda vddd 0 vdda e1_d0 e2_d0 lo lo lo hi lo fa_d0 fb_d0 fx_d0 fd_d0 s_d0 sb_d0 hbridge
XD5 vdda vddd 0 vdda e1_d5 e2_d5 lo lo lo hi lo fa_d5 fb_d5 fx_d5 fd_d5 s_d5 sb_d5 hbridge

* asleep
XS0 vdda vddd 0 vdda e1_s0 e2_s0 lo lo lo lo hi fa_s0 fb_s0 fx_s0 fd_s0 s_s0 sb_s0 hbridge
XS5 vdda vddd 0 vdda e1_s5 e2_s5 lo lo lo lo hi fa_s5 fb_s5 fx_s5 fd_s5 s_s5 sb_s5 hbridge

* VDDD absent, every logic input at 0 V
XN0 vdda_n vdd_off 0 vdda_n e1_n0 e2_n0 lo lo lo lo lo fa_n0 fb_n0 fx_n0 fd_n0 s_n0 sb_n0 hbridge
XN5 vdda_n vdd_off 0 vdda_n e1_n5 e2_n5 lo lo lo lo lo fa_n5 fb_n5 fx_n5 fd_n5 s_n5 sb_n5 hbridge

* pins forced through 1 kOhm, no capacitor
RE1D0 e1_d0 f_e1_d0 1k
RE2D0 e2_d0 f_e2_d0 1k
VE1D0 f_e1_d0 0 0
VE2D0 f_e2_d0 0 0
RE1D5 e1_d5 f_e1_d5 1k
RE2D5 e2_d5 f_e2_d5 1k
VE1D5 f_e1_d5 0 0.5
VE2D5 f_e2_d5 0 0.5
RE1S0 e1_s0 f_e1_s0 1k
RE2S0 e2_s0 f_e2_s0 1k
VE1S0 f_e1_s0 0 0
VE2S0 f_e2_s0 0 0
RE1S5 e1_s5 f_e1_s5 1k
RE2S5 e2_s5 f_e2_s5 1k
VE1S5 f_e1_s5 0 0.5
VE2S5 f_e2_s5 0 0.5
RE1N0 e1_n0 f_e1_n0 1k
RE2N0 e2_n0 f_e2_n0 1k
VE1N0 f_e1_n0 0 0
VE2N0 f_e2_n0 0 0
RE1N5 e1_n5 f_e1_n5 1k
RE2N5 e2_n5 f_e2_n5 1k
VE1N5 f_e1_n5 0 0.5
VE2N5 f_e2_n5 0 0.5

.options method=gear reltol=1e-4
.save i(VE1D0) i(VE2D0) i(VE1D5) i(VE2D5) i(VE1S0) i(VE2S0) i(VE1S5) i(VE2S5)
+ i(VE1N0) i(VE2N0) i(VE1N5) i(VE2N5)
+ @n.xd0.xsa.nsg13_hv_pmos[ids] @n.xd0.xsa.nsg13_hv_pmos[idb] @n.xd0.xsb.nsg13_hv_pmos[ids] @n.xd0.xsb.nsg13_hv_pmos[idb]
+ @n.xd5.xsa.nsg13_hv_pmos[ids] @n.xd5.xsa.nsg13_hv_pmos[idb] @n.xd5.xsb.nsg13_hv_pmos[ids] @n.xd5.xsb.nsg13_hv_pmos[idb]
+ @n.xs0.xsa.nsg13_hv_pmos[ids] @n.xs0.xsa.nsg13_hv_pmos[idb] @n.xs0.xsb.nsg13_hv_pmos[ids] @n.xs0.xsb.nsg13_hv_pmos[idb]
+ @n.xs5.xsa.nsg13_hv_pmos[ids] @n.xs5.xsa.nsg13_hv_pmos[idb] @n.xs5.xsb.nsg13_hv_pmos[ids] @n.xs5.xsb.nsg13_hv_pmos[idb]
+ @n.xn0.xsa.nsg13_hv_pmos[ids] @n.xn0.xsa.nsg13_hv_pmos[idb] @n.xn0.xsb.nsg13_hv_pmos[ids] @n.xn0.xsb.nsg13_hv_pmos[idb]
+ @n.xn5.xsa.nsg13_hv_pmos[ids] @n.xn5.xsa.nsg13_hv_pmos[idb] @n.xn5.xsb.nsg13_hv_pmos[ids] @n.xn5.xsb.nsg13_hv_pmos[idb]
+ v(vdda_n) v(xn0.gc) v(xn0.gd) v(xn0.ga) v(xn0.gb) v(xn0.gx)

.control
set num_threads=1
tran 10n 200u 0 1u

* The current that reaches a pin from the high side is the PMOS drain current,
* channel plus the drain's junction to its well on VDDA.
foreach case d0 d5 s0 s5 n0 n5
  meas tran pin1 avg i(ve1{$case}) from=150u to=200u
  meas tran pin2 avg i(ve2{$case}) from=150u to=200u
  meas tran sa_ch avg @n.x{$case}.xsa.nsg13_hv_pmos[ids] from=150u to=200u
  meas tran sa_jn avg @n.x{$case}.xsa.nsg13_hv_pmos[idb] from=150u to=200u
  meas tran sb_ch avg @n.x{$case}.xsb.nsg13_hv_pmos[ids] from=150u to=200u
  meas tran sb_jn avg @n.x{$case}.xsb.nsg13_hv_pmos[idb] from=150u to=200u
  let hs_e1_{$case}_na = abs(sa_ch + sa_jn)*1e9
  let hs_e2_{$case}_na = abs(sb_ch + sb_jn)*1e9
  let pin_e1_{$case}_na = abs(pin1)*1e9
  let pin_e2_{$case}_na = abs(pin2)*1e9
  print hs_e1_{$case}_na hs_e2_{$case}_na pin_e1_{$case}_na pin_e2_{$case}_na
end

* gate levels held by the sleep line without VDDD
meas tran n_gc find v(xn0.gc) at=200u
meas tran n_gd find v(xn0.gd) at=200u
meas tran n_ga find v(xn0.ga) at=200u
meas tran n_gb find v(xn0.gb) at=200u
meas tran n_gx find v(xn0.gx) at=200u
meas tran n_va find v(vdda_n) at=200u
let errs = vector(5)
let errs[0] = abs(n_gc - n_va)
let errs[1] = abs(n_gd - n_va)
let errs[2] = abs(n_ga - n_va)
let errs[3] = abs(n_gb - n_va)
let errs[4] = abs(n_gx)
let novddd_state_err_v = vecmax(errs)
print novddd_state_err_v
.endc

.end
