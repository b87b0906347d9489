gadwall-ramp driver: code 127 at VDDA 3.0 and 3.6 V, and full trim at 3.0 V into 1 kohm and 100 ohm
.param width = 31
.param pol = 0
.param stim_at = 5.1m
.param tstop = {stim_at + (2*width + 16) * 10u}
.include $ROOT/tb/stim_ctrl_cosim.inc
.include $ROOT/tb/driver_fixture.inc

* EN is low for the first microsecond, which starts the sequencer's 500-clock hold
VEN  en_s 0 pwl(0 0 1u 0 1.0005u {vddd})
VSTIM stim_s 0 pwl(0 0 {stim_at} 0 {stim_at + 0.5n} {vddd})

* code 127, and full DAC trim (OUT 1.74 V)
VOUT127  out127  0 dc {0.4 + 0.01*127}
VOUTFULL outfull 0 dc 1.74
VVDDA30 vdda30 0 pwl(0 0 5u 3.0)
VVDDA36 vdda36 0 pwl(0 0 5u 3.6)

XS30 vdda30 vddd 0 out127  vrst e1_30 e2_30 pha phb dump dis dsleep pha_fb phb_fb dump_fb dis_fb drv_slice
XS36 vdda36 vddd 0 out127  vrst e1_36 e2_36 pha phb dump dis dsleep fb_pha36 fb_phb36 fb_dump36 fb_dis36 drv_slice
XSF  vdda30 vddd 0 outfull vrst e1_f  e2_f  pha phb dump dis dsleep fb_phaf fb_phbf fb_dumpf fb_disf drv_slice
XSR  vdda30 vddd 0 outfull vrst e1_r  e2_r  pha phb dump dis dsleep fb_phar fb_phbr fb_dumpr fb_disr drv_slice

* the electrode model, and the compliance reference with 100 ohm
VIL30 e1_30 l30 0
RL30 l30 c30 1k
CL30 c30 e2_30 1u
VIL36 e1_36 l36 0
RL36 l36 c36 1k
CL36 c36 e2_36 1u
VILF e1_f lf 0
RLF lf cf 1k
CLF cf e2_f 1u
VILR e1_r lr 0
RLR lr cr 100
CLR cr e2_r 1u

.options method=gear reltol=1e-4 abstol=1e-9 xtrtol=4
.tran 20n {tstop} {stim_at - 100u} 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pha) v(phb) v(dump) v(dsleep) i(vil30) i(vil36) i(vilf) i(vilr) v(e1_f) v(xsf.isrc)
run
rusage totcputime
wrdata wave.txt v(pha) v(phb) v(dump) v(dsleep) i(vil30) i(vil36) i(vilf) i(vilr) v(e1_f) v(xsf.isrc)
.endc
.end
