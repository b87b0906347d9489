* one pulse at code 127 cut short by EN at abort_at, which the deck sets to the middle of
* phase A or B (with STIM at 5.1 ms, phase A runs from 5.14 to 5.46 ms and B from 5.47 to
* 5.79 ms); the post checks that EN fell inside a phase
.param width = 31
.param pol = 0
.param stim_at = 5.1m
.param tstop = {stim_at + 6m}
.include $ROOT/tb/stim_ctrl_cosim.inc
.include $ROOT/tb/driver_fixture.inc

VSTIM stim_s 0 pwl(0 0 {stim_at} 0 {stim_at + 0.5n} {vddd})
VEN en_s 0 pwl(0 0 1u 0 1.0005u {vddd} {abort_at} {vddd} {abort_at + 0.5n} 0)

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
