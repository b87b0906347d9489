* one pulse at codes 10 and 127 into the electrode model, each slice on its own VDDA
.param pol = 0
.param stim_at = 5.1m
.param tstop = {stim_at + (2*width + 16) * 10u}
.include $ROOT/tb/stim_ctrl_cosim.inc
.include $ROOT/tb/driver_fixture.inc

* EN is low for the first microsecond, which starts the sequencer's 500-clock hold
VEN  en_s 0 pwl(0 0 1u 0 1.0005u {vddd})
VSTIM stim_s 0 pwl(0 0 {stim_at} 0 {stim_at + 0.5n} {vddd})

* OUT at the DAC's levels, 0.400 V and 10.0 mV a code
VOUT10  out10  0 dc {0.4 + 0.01*10}
VOUT127 out127 0 dc {0.4 + 0.01*127}
VVDDA10  vdda10  0 pwl(0 0 5u {vdd})
VVDDA127 vdda127 0 pwl(0 0 5u {vdd})

XS127 vdda127 vddd 0 out127 vrst e1_127 e2_127 pha phb dump dis dsleep pha_fb phb_fb dump_fb dis_fb drv_slice
XS10  vdda10  vddd 0 out10  vrst e1_10  e2_10  pha phb dump dis dsleep fb_pha10 fb_phb10 fb_dump10 fb_dis10 drv_slice

* electrode model, 1 kohm in series with 1 uF
VIL127 e1_127 l127 0
RL127 l127 c127 1k
CL127 c127 e2_127 1u
VIL10 e1_10 l10 0
RL10 l10 c10 1k
CL10 c10 e2_10 1u

* With ngspice's abstol of 1 pA the changes between the phases stopped with 'timestep
* too small' on a VDDA branch at every corner, and at 100 pA still at slow_cold. These
* benches read currents of 10 uA and more, so 1 nA is taken. The driver's other pulse
* benches do the same.
.options method=gear reltol=1e-4 abstol=1e-9 xtrtol=4
.tran 20n {tstop} {stim_at - 100u} 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pha) v(phb) v(dump) v(dis) v(dsleep) v(busy) i(vil10) i(vil127) i(vvdda10) i(vvdda127) v(xs127.isrc) v(e1_127) v(e2_127) v(c127)
run
rusage totcputime
wrdata wave.txt v(pha) v(phb) v(dump) v(dis) v(dsleep) v(busy) i(vil10) i(vil127) i(vvdda10) i(vvdda127) v(xs127.isrc) v(e1_127) v(e2_127) v(c127)
.endc
