gadwall-ramp driver: code 127, WIDTH 32, into an open electrode (100 kohm + 1 uF), a shorted one and the electrode model
.param width = 31
.param pol = 0
.param stim_at = 5.1m
.param tstop = {stim_at + (2*width + 16) * 10u}
.include $ROOT/tb/stim_ctrl_cosim.inc
.include $ROOT/tb/driver_fixture.inc

VEN  en_s 0 pwl(0 0 1u 0 1.0005u {vddd})
VSTIM stim_s 0 pwl(0 0 {stim_at} 0 {stim_at + 0.5n} {vddd})
VOUT out 0 dc {0.4 + 0.01*127}
VVDDA vdda 0 pwl(0 0 5u {vdd})
XSN vdda vddd 0 out vrst e1_n e2_n pha phb dump dis dsleep pha_fb phb_fb dump_fb dis_fb drv_slice
XSO vdda vddd 0 out vrst e1_o e2_o pha phb dump dis dsleep fb_phao fb_phbo fb_dumpo fb_diso drv_slice
XSS vdda vddd 0 out vrst e1_s e2_s pha phb dump dis dsleep fb_phas fb_phbs fb_dumps fb_diss drv_slice
VILN e1_n ln 0
RLN ln cn 1k
CLN cn e2_n 1u
VILO e1_o lo 0
RLO lo co 100k
CLO co e2_o 1u
VILS e1_s e2_s 0

.options method=gear reltol=1e-4 abstol=1e-9 xtrtol=4
.tran 20n {tstop} {stim_at - 100u} 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pha) v(phb) v(dsleep) i(viln) i(vilo) i(vils) v(e1_o) v(e2_o) v(xso.isrc)
run
rusage totcputime
wrdata wave.txt v(pha) v(phb) v(dsleep) i(viln) i(vilo) i(vils) v(e1_o) v(e2_o) v(xso.isrc)
.endc
.end
