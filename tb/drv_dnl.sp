gadwall-ramp driver: current against code in phase A, 1 kohm load, codes 0 to 127 and the zero cases
* OUT steps every 20 us from 80 us: codes 0 to 127, then code 0 plus 0.17 code and code
* 1 less 0.17 code, the DAC's trimmed zero error either way. The sequencer's lines are
* held in phase A. VDDA rises from 0 V in 5 us, as in the driver fixture.
.include $ROOT/tb/drv_slice.inc

VVDDA vdda 0 pwl(0 0 5u {vdd})
VVDDD vddd 0 dc {vddd}
VRST  vrst_s 0 dc 0.4
RRST  vrst_s vrst 1k
CRST  vrst 0 2p
BSTEP step 0 V = floor(max(time - 80u, 0) / 20u)
BOUT out 0 V = v(step) < 127.5 ? 0.4 + 0.01*v(step) : (v(step) < 128.5 ? 0.4017 : 0.4083)

VPHA pha 0 dc {vddd}
VPHB phb 0 dc 0
VDUMP dump 0 dc 0
VDIS dis 0 dc 0
VDSLEEP dsleep 0 dc 0

XS vdda vddd 0 out vrst e1 e2 pha phb dump dis dsleep fb_pha fb_phb fb_dump fb_dis drv_slice
VIL e1 l 0
RL l e2 1k

.options method=gear reltol=1e-4
.tran 20n 2.68m 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(step) i(vil) v(out)
run
rusage totcputime
wrdata wave.txt v(step) i(vil) v(out)
.endc
.end
