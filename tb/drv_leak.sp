gadwall-ramp driver: DC current into each electrode pin in dis, in SLEEP and with VDDD absent
* Each pin is forced through 1 kohm, with no capacitor, to 0 V for 100 us and then to
* 0.5 V for 100 us, in each state in turn: dis from 0, SLEEP from 200 us, VDDD absent
* from 400 us. The sequencer's lines are sources, as stim_ctrl holds them in each state.
* SA's and SB's drain currents (channel and junction to their VDDA well) are the share
* of each pin's current that comes from the driver's supply.
VVDDA vdda 0 pwl(0 0 5u {vdd})
VVDDD vddd 0 pwl(0 {vddd} 400u {vddd} 401u 0)
VRST  vrst_s 0 dc 0.4
RRST  vrst_s vrst 1k
CRST  vrst 0 2p
VOUT out 0 dc 0.4

* logic lines: dis and dsleep high until VDDD goes
VPHA pha 0 dc 0
VPHB phb 0 dc 0
VDUMP dump 0 dc 0
VDIS dis 0 pwl(0 {vddd} 400u {vddd} 401u 0)
VDSLEEP dsleep 0 pwl(0 {vddd} 400u {vddd} 401u 0)

* the DAC's sleep lines, asleep from 200 us
VSLEEP sleep 0 pwl(0 0 200u 0 200.5u {vdd})
VSLEEPB sleepb 0 pwl(0 {vdd} 200u {vdd} 200.5u 0)

XBIAS vdda 0 sleep sleepb dsleepb_hv vdda vdda idrv bias
XV2I vdda 0 out vrst idrv dsleep_hv dsleepb_hv isrc v2i
XHB vdda vddd 0 isrc e1 e2 pha phb dump dis dsleep fb_pha fb_phb fb_dump fb_dis dsleep_hv dsleepb_hv hbridge

* pins forced through 1 kohm
VF1 f1 0 pwl(0 0 100u 0 100.5u 0.5 200u 0.5 200.5u 0 300u 0 300.5u 0.5 400u 0.5 400.5u 0 500u 0 500.5u 0.5)
VF2 f2 0 pwl(0 0 100u 0 100.5u 0.5 200u 0.5 200.5u 0 300u 0 300.5u 0.5 400u 0.5 400.5u 0 500u 0 500.5u 0.5)
RF1 f1 e1 1k
RF2 f2 e2 1k

.options method=gear reltol=1e-4
.tran 10n 600u 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vf1) i(vf2) i(vvdda) v(e1) v(e2) v(dsleep_hv) @n.xhb.xsa.nsg13_hv_pmos[ids] @n.xhb.xsa.nsg13_hv_pmos[idb] @n.xhb.xsb.nsg13_hv_pmos[ids] @n.xhb.xsb.nsg13_hv_pmos[idb]
run
rusage totcputime
let sa = abs(@n.xhb.xsa.nsg13_hv_pmos[ids]) + abs(@n.xhb.xsa.nsg13_hv_pmos[idb])
let sb = abs(@n.xhb.xsb.nsg13_hv_pmos[ids]) + abs(@n.xhb.xsb.nsg13_hv_pmos[idb])
wrdata wave.txt i(vf1) i(vf2) i(vvdda) v(e1) v(e2) v(dsleep_hv) sa sb
.endc
.end
