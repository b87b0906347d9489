gadwall-ramp driver: sleep power of v2i, hbridge and stim_ctrl as transistors, CLK running and EN low
* The DAC's bias sleeps on a supply of its own, so VDDA here is the driver's alone.
.include $ROOT/build/logic/stim_ctrl.sp

VVDDA vdda 0 dc {vdd}
VVDDAB vddab 0 dc {vdd}
VVDDD vddd 0 dc {vddd}
VRST  vrst_s 0 dc 0.4
RRST  vrst_s vrst 1k
CRST  vrst 0 2p
VOUT out 0 dc 0

.include $ROOT/tb/clock_match.inc
RCLK clk_s clk 1k
CCLK clk 0 100f
VEN en 0 dc 0
VDONE done 0 dc 0
VSTIM stim 0 dc 0
VW width 0 dc 0
VPOL pol 0 dc 0

XSTIM vddd 0 clk en done stim width width width width width pol
+ pha_fb phb_fb dump_fb dis_fb pha phb dump dis dsleep busy stim_ctrl
XBIAS vddab 0 vddab 0 dsleepb_hv vddab vddab idrv bias
XV2I vdda 0 out vrst idrv dsleep_hv dsleepb_hv isrc v2i
XHB vdda vddd 0 isrc e1 e2 pha phb dump dis dsleep pha_fb phb_fb dump_fb dis_fb dsleep_hv dsleepb_hv hbridge
RE e1 ec 1k
CE ec e2 1u

.options method=gear reltol=1e-4
.tran 10n 400u 0 1u

.control
set num_threads=1
run
rusage totcputime
meas tran ivdda avg i(vvdda) from=200u to=400u
meas tran ivddd avg i(vvddd) from=200u to=400u
let sleep_nw = -(ivdda*@vvdda[dc] + ivddd*@vvddd[dc])*1e9
let ivdda_na = -ivdda*1e9
let ivddd_na = -ivddd*1e9
print sleep_nw
print ivdda_na
print ivddd_na
.endc
.end
