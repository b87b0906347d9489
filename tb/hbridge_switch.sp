hbridge: biphasic pulses into the electrode model, WIDTH 4 at 1.61 mA and 100 uA, WIDTH 32 at 1.61 mA

.param isrc = 1.61m
.param width = 4
.param clock = 10u
.param t_lead = {1*clock}
.param t_a = {3*clock}
.param t_gap = {t_a + width*clock}
.param t_b = {t_gap + clock}
.param t_end = {t_b + width*clock}

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* current source
* A cascoded mirror loses its current within about 0.2 V of VDDA, so the source folds
* back there. A plain ideal source would push ISRC past VDDA into the PMOS wells while
* break-before-make leaves it open.
BSRC vdda isrc I = {isrc}*tanh(max(v(vdda) - v(isrc), 0)/50m)
CSRC isrc 0 1p

* electrode model, E1 to E2
RLOAD e1 m 1k
VLOAD m m2 0
CLOAD m2 e2 1u

* driver
XHB vdda vddd 0 isrc e1 e2 pha phb dump dis dsleep
+ pha_fb phb_fb dump_fb dis_fb dsleep_hv dsleepb_hv hbridge
CFBA pha_fb 0 5f
CFBB phb_fb 0 5f
CFBX dump_fb 0 5f
CFBD dis_fb 0 5f
CSLP dsleep_hv 0 50f
CSLPB dsleepb_hv 0 50f

* sequencer requests, edges on the clock
VRA ra 0 pwl(0 0 {t_a} 0 {t_a+1n} {vddd} {t_gap} {vddd} {t_gap+1n} 0)
VRB rb 0 pwl(0 0 {t_b} 0 {t_b+1n} {vddd} {t_end} {vddd} {t_end+1n} 0)
VRX rx 0 pwl(0 0 {t_lead} 0 {t_lead+1n} {vddd} {t_a} {vddd} {t_a+1n} 0
+ {t_gap} 0 {t_gap+1n} {vddd} {t_b} {vddd} {t_b+1n} 0)
VRD rd 0 pwl(0 {vddd} {t_a} {vddd} {t_a+1n} 0 {t_end} 0 {t_end+1n} {vddd})
VSLP dsleep 0 pwl(0 {vddd} {t_lead} {vddd} {t_lead+1n} 0 {t_end} 0 {t_end+1n} {vddd})

* sequencer interlock
* Each line is held off until the feedback of every line that conflicts with it reads low,
* as the sequencer does. Gate delays stand for two cells of the logic at 1.08 to 1.32 V.
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model to_rail dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
.model inv d_inverter(rise_delay=0.1n fall_delay=0.1n)
.model gate d_and(rise_delay=0.2n fall_delay=0.2n)

AIRA [ra] [d_ra] to_logic
AIRB [rb] [d_rb] to_logic
AIRX [rx] [d_rx] to_logic
AIRD [rd] [d_rd] to_logic
AIFA [pha_fb] [d_fa] to_logic
AIFB [phb_fb] [d_fb] to_logic
AIFX [dump_fb] [d_fx] to_logic
AIFD [dis_fb] [d_fd] to_logic

ANFA d_fa d_nfa inv
ANFB d_fb d_nfb inv
ANFX d_fx d_nfx inv
ANFD d_fd d_nfd inv

AGA [d_ra d_nfb d_nfx d_nfd] d_pha gate
AGB [d_rb d_nfa d_nfx d_nfd] d_phb gate
AGX [d_rx d_nfa d_nfb] d_dump gate
AGD [d_rd d_nfa d_nfb] d_dis gate

AOA [d_pha] [pha] to_rail
AOB [d_phb] [phb] to_rail
AOX [d_dump] [dump] to_rail
AOD [d_dis] [dis] to_rail

.options method=gear reltol=1e-4
.save v(vdda) v(isrc) v(e1) v(e2) v(m2) i(VLOAD)
+ v(xhb.ga) v(xhb.gb) v(xhb.gx) v(xhb.gc) v(xhb.gd)

.control
set num_threads=1

* passes: 1.61 mA and 100 uA at WIDTH 4, then 1.61 mA at WIDTH 32 for the headroom
compose pass_isrc values 1.61m 100u 1.61m
compose pass_width values 4 4 32
let pass = 0
while pass < 3
let isrc_now = pass_isrc[pass]
let width_now = pass_width[pass]
alterparam isrc = $&isrc_now
alterparam width = $&width_now
reset
let t_a = 30u
let t_gap = t_a + width_now*10u
let t_b = t_gap + 10u
let t_end = t_b + width_now*10u
let t_stop = t_end + 20u
tran 1n $&t_stop 0 20n

let va = v(vdda)[0]
let lo = 0.1*va
let hi = 0.9*va
let w_a = t_a - 100n
let w_gap = t_gap - 100n
let w_b = t_b - 100n
let w_end = t_end - 100n

* switch drops at the ends of the phases, the worst points for headroom
let t_a_late = t_gap - 100n
let t_b_early = t_b + 1u
let t_b_late = t_end - 100n
let t_lead_mid = 20u
let t_gap_mid = t_gap + 5u
meas tran isrc_a_end find v(isrc) at=$&t_a_late
meas tran e1_a_end find v(e1) at=$&t_a_late
meas tran e2_a_end find v(e2) at=$&t_a_late
meas tran isrc_b_start find v(isrc) at=$&t_b_early
meas tran e2_b_start find v(e2) at=$&t_b_early
meas tran isrc_b_end find v(isrc) at=$&t_b_late
meas tran e1_b_end find v(e1) at=$&t_b_late
meas tran e2_b_end find v(e2) at=$&t_b_late
meas tran sx_lead find v(isrc) at=$&t_lead_mid
meas tran sx_gap find v(isrc) at=$&t_gap_mid
let drop_sa = isrc_a_end - e1_a_end
let drop_sb = isrc_b_end - e2_b_end
let drop_sb_start = isrc_b_start - e2_b_start
let drop_sd = e2_a_end
let drop_sc = e1_b_end
let drop_sx = sx_lead
if sx_gap > drop_sx
  let drop_sx = sx_gap
end
let headroom_a = va - isrc_a_end

if pass eq 2
  let drop_sa_w32_v = drop_sa
  let drop_sd_w32_mv = drop_sd*1e3
  let drop_sb_w32_v = drop_sb
  let drop_sc_w32_mv = drop_sc*1e3
  let e1_a_end_w32_v = e1_a_end
  let headroom_a_w32_v = headroom_a
  print drop_sa_w32_v drop_sd_w32_mv drop_sb_w32_v drop_sc_w32_mv e1_a_end_w32_v headroom_a_w32_v
else

* break-before-make at the gates: 10% of VDDA from the open rail counts as closed
meas tran sc_open_a when v(xhb.gc)=$&lo fall=1 td=$&w_a
meas tran sx_open_a when v(xhb.gx)=$&lo fall=1 td=$&w_a
meas tran sa_closed when v(xhb.ga)=$&hi fall=1 td=$&w_a
meas tran sa_open when v(xhb.ga)=$&hi rise=1 td=$&w_gap
meas tran sx_closed_gap when v(xhb.gx)=$&lo rise=1 td=$&w_gap
meas tran sx_open_b when v(xhb.gx)=$&lo fall=1 td=$&w_b
meas tran sb_closed when v(xhb.gb)=$&hi fall=1 td=$&w_b
meas tran sb_open when v(xhb.gb)=$&hi rise=1 td=$&w_end
meas tran sd_closed_end when v(xhb.gd)=$&lo rise=1 td=$&w_end
let margins = vector(5)
let margins[0] = (sa_closed - sc_open_a)*1e9
let margins[1] = (sa_closed - sx_open_a)*1e9
let margins[2] = (sx_closed_gap - sa_open)*1e9
let margins[3] = (sb_closed - sx_open_b)*1e9
let margins[4] = (sd_closed_end - sb_open)*1e9
let overlap_margin = vecmin(margins)

* ISRC left open by break-before-make
let w_a_end = t_a + 1u
let w_gap_end = t_gap + 1u
let w_b_end = t_b + 1u
meas tran isrc_a max v(isrc) from=$&w_a to=$&w_a_end
meas tran isrc_gap max v(isrc) from=$&w_gap to=$&w_gap_end
meas tran isrc_b max v(isrc) from=$&w_b to=$&w_b_end
let isrcs = vector(3)
let isrcs[0] = isrc_a
let isrcs[1] = isrc_gap
let isrcs[2] = isrc_b

* gate edges, 10 to 90%
meas tran ga_fall trig v(xhb.ga) val=$&hi fall=1 td=$&w_a targ v(xhb.ga) val=$&lo fall=1 td=$&w_a
meas tran ga_rise trig v(xhb.ga) val=$&lo rise=1 td=$&w_gap targ v(xhb.ga) val=$&hi rise=1 td=$&w_gap
meas tran gc_fall trig v(xhb.gc) val=$&hi fall=1 td=$&w_a targ v(xhb.gc) val=$&lo fall=1 td=$&w_a
meas tran gd_rise trig v(xhb.gd) val=$&lo rise=1 td=$&w_end targ v(xhb.gd) val=$&hi rise=1 td=$&w_end
meas tran gx_rise trig v(xhb.gx) val=$&lo rise=1 td=$&w_gap targ v(xhb.gx) val=$&hi rise=1 td=$&w_gap
meas tran gx_fall trig v(xhb.gx) val=$&hi fall=1 td=$&w_b targ v(xhb.gx) val=$&lo fall=1 td=$&w_b
let edges = vector(6)
let edges[0] = ga_fall
let edges[1] = ga_rise
let edges[2] = gc_fall
let edges[3] = gd_rise
let edges[4] = gx_rise
let edges[5] = gx_fall

* load current and its edges
let w_a_mid = t_a + 20u
let w_b_mid = t_b + 20u
meas tran i_a avg i(VLOAD) from=$&w_a_mid to=$&t_a_late
meas tran i_b avg i(VLOAD) from=$&w_b_mid to=$&t_b_late
let i10 = 0.1*i_a
let i90 = 0.9*i_a
let in10 = 0.1*i_b
let in90 = 0.9*i_b
meas tran i_rise_a trig i(VLOAD) val=$&i10 rise=1 td=$&w_a targ i(VLOAD) val=$&i90 rise=1 td=$&w_a
meas tran i_fall_a trig i(VLOAD) val=$&i90 fall=1 td=$&w_gap targ i(VLOAD) val=$&i10 fall=1 td=$&w_gap
meas tran i_rise_b trig i(VLOAD) val=$&in10 fall=1 td=$&w_b targ i(VLOAD) val=$&in90 fall=1 td=$&w_b
meas tran i_fall_b trig i(VLOAD) val=$&in90 rise=1 td=$&w_end targ i(VLOAD) val=$&in10 rise=1 td=$&w_end

* floating electrodes in the gap
meas tran e1_gap find v(e1) at=$&t_gap_mid
meas tran e2_gap find v(e2) at=$&t_gap_mid
meas tran m2_gap find v(m2) at=$&t_gap_mid

* charge of each phase, up to the middle of the gap and of the last break-before-make
let t_b_stop = (sb_open + sd_closed_end)/2
meas tran q_a integ i(VLOAD) from=$&w_a to=$&t_gap_mid
meas tran q_b integ i(VLOAD) from=$&t_gap_mid to=$&t_b_stop
meas tran m2_end find v(m2) at=$&t_b_stop
meas tran e2_end find v(e2) at=$&t_b_stop

* settled gate states: asleep, lead-in, phase A, gap, phase B, asleep
compose t_state values 5u 20u 0 0 0 0
let t_state[2] = t_a + 20u
let t_state[3] = t_gap + 5u
let t_state[4] = t_b + 20u
let t_state[5] = t_end + 15u
compose open_a values 1 1 0 1 1 1
compose open_b values 1 1 1 1 0 1
compose on_x values 0 1 0 1 0 0
compose on_c values 1 1 0 0 1 1
compose on_d values 1 1 1 0 0 1
let state_err = 0
let k = 0
while k < 6
  let tk = t_state[k]
  meas tran s_ga find v(xhb.ga) at=$&tk
  meas tran s_gb find v(xhb.gb) at=$&tk
  meas tran s_gx find v(xhb.gx) at=$&tk
  meas tran s_gc find v(xhb.gc) at=$&tk
  meas tran s_gd find v(xhb.gd) at=$&tk
  let errs = vector(5)
  let errs[0] = abs(s_ga - va*open_a[k])
  let errs[1] = abs(s_gb - va*open_b[k])
  let errs[2] = abs(s_gx - va*on_x[k])
  let errs[3] = abs(s_gc - va*on_c[k])
  let errs[4] = abs(s_gd - va*on_d[k])
  if vecmax(errs) > state_err
    let state_err = vecmax(errs)
  end
  let k = k + 1
end

if pass eq 0
  let drop_sa_v = drop_sa
  let drop_sb_v = drop_sb
  let drop_sb_start_v = drop_sb_start
  let drop_sc_mv = drop_sc*1e3
  let drop_sd_mv = drop_sd*1e3
  let drop_sx_v = drop_sx
  let headroom_a_v = headroom_a
  let e12_a_end_v = e1_a_end - e2_a_end
  let i_a_ma = i_a*1e3
  let i_b_ma = -i_b*1e3
  let q_a_nc = q_a*1e9
  let q_b_nc = -q_b*1e9
  let q_net_pc = abs(q_a + q_b)*1e12
  let q_cap_pc = abs(m2_end - e2_end)*1u*1e12
  let gap_e12_err_mv = abs(e1_gap - m2_gap)*1e3
  let e1_gap_v = e1_gap
  let e2_gap_v = e2_gap
  let isrc_peak_v = vecmax(isrcs)
  let dis_to_a_ns = margins[0]
  let dump_to_a_ns = margins[1]
  let a_to_dump_ns = margins[2]
  let dump_to_b_ns = margins[3]
  let b_to_dis_ns = margins[4]
  let overlap_margin_ns = overlap_margin
  let gate_edge_ns = vecmax(edges)*1e9
  let i_rise_a_ns = i_rise_a*1e9
  let i_fall_a_ns = i_fall_a*1e9
  let i_rise_b_ns = i_rise_b*1e9
  let i_fall_b_ns = i_fall_b*1e9
  let state_err_v = state_err
  print drop_sa_v drop_sb_v drop_sb_start_v drop_sc_mv drop_sd_mv drop_sx_v headroom_a_v
  print e12_a_end_v i_a_ma i_b_ma q_a_nc q_b_nc q_net_pc q_cap_pc
  print e1_gap_v e2_gap_v gap_e12_err_mv isrc_peak_v
  print dis_to_a_ns dump_to_a_ns a_to_dump_ns dump_to_b_ns b_to_dis_ns overlap_margin_ns
  print gate_edge_ns i_rise_a_ns i_fall_a_ns i_rise_b_ns i_fall_b_ns state_err_v
else
  let q_a_c10_nc = q_a*1e9
  let q_b_c10_nc = -q_b*1e9
  let q_net_c10_pc = abs(q_a + q_b)*1e12
  let q_cap_c10_pc = abs(m2_end - e2_end)*1u*1e12
  let isrc_peak_c10_v = vecmax(isrcs)
  let overlap_margin_c10_ns = overlap_margin
  let state_err_c10_v = state_err
  print q_a_c10_nc q_b_c10_nc q_net_c10_pc q_cap_c10_pc isrc_peak_c10_v overlap_margin_c10_ns state_err_c10_v
end
end
let pass = pass + 1
end
.endc

.end
