* one pulse at code 127 cut short by EN in the middle of phase abort_in (1 for A, 2 for B)
* acc counts the time spent in that phase, in ms.
.param width = 31
.param pol = 0
.param stim_at = 5.1m
.param phase_ms = {(width + 1) * 0.01}
.param tstop = {stim_at + 6m}
.include $ROOT/tb/stim_ctrl_cosim.inc
.include $ROOT/tb/driver_fixture.inc

VSTIM stim_s 0 pwl(0 0 {stim_at} 0 {stim_at + 0.5n} {vddd})
BACC 0 acc I = (abort_in == 1 ? v(pha) : v(phb)) > 0.5*{vddd} ? 1m : 0
CACC acc 0 1u
.ic v(acc)=0
BEN en_s 0 V = time > 1u && v(acc) < {0.5*phase_ms} ? {vddd} : 0

VOUT out 0 dc {0.4 + 0.01*127}
VVDDA vdda 0 pwl(0 0 5u {vdd})
XS vdda vddd 0 out vrst e1 e2 pha phb dump dis dsleep pha_fb phb_fb dump_fb dis_fb drv_slice
VIL e1 l 0
RL l c 1k
CL c e2 1u

.options method=gear reltol=1e-4 abstol=1e-9 xtrtol=4
.tran 20n {tstop} {stim_at - 100u} 2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pha) v(phb) v(dump) v(dis) v(dsleep) v(busy) v(en) v(c) v(e1) v(e2) i(vil)
run
rusage totcputime
wrdata wave.txt v(pha) v(phb) v(dump) v(dis) v(dsleep) v(busy) v(en) v(c) v(e1) v(e2) i(vil)
.endc
