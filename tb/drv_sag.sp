gadwall-ramp driver: VDDA sags from 3.6 to 3.0 V in 10 us in the middle of phase A, code 127, WIDTH 32
.param width = 31
.param pol = 0
.param stim_at = 5.1m
.param tstop = {stim_at + (2*width + 16) * 10u}
.param sag_at = {stim_at + 200u}
.include $ROOT/tb/stim_ctrl_cosim.inc
.include $ROOT/tb/driver_fixture.inc

VEN  en_s 0 pwl(0 0 1u 0 1.0005u {vddd})
VSTIM stim_s 0 pwl(0 0 {stim_at} 0 {stim_at + 0.5n} {vddd})
VOUT out 0 dc {0.4 + 0.01*127}
VVDDA vdda 0 pwl(0 0 5u 3.6 {sag_at} 3.6 {sag_at + 10u} 3.0)
XS vdda vddd 0 out vrst e1 e2 pha phb dump dis dsleep pha_fb phb_fb dump_fb dis_fb drv_slice
VIL e1 l 0
RL l c 1k
CL c e2 1u

.options method=gear reltol=1e-4 abstol=1e-9 xtrtol=4
.tran 20n {tstop} {stim_at - 100u} 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pha) v(phb) v(dsleep) v(vdda) v(e1) i(vil)
run
rusage totcputime
wrdata wave.txt v(pha) v(phb) v(dsleep) v(vdda) v(e1) i(vil)
.endc
.end
