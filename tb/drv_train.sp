gadwall-ramp driver: ten pulses at the minimum spacing, then one aborted by EN at the end of phase A
* code 127, WIDTH 32. STIM rises whenever BUSY is low, so each pulse starts as soon as the
* sequencer takes one. acc counts the time spent in phase A, in ms, and EN falls 32 us
* before the eleventh phase A would end.
.param width = 31
.param pol = 0
.param phase_ms = {(width + 1) * 0.01}
.param tstop = 68m
.include $ROOT/tb/stim_ctrl_cosim.inc
.include $ROOT/tb/driver_fixture.inc

BACC 0 acc I = v(pha) > 0.5*{vddd} ? 1m : 0
CACC acc 0 1u
.ic v(acc)=0
BSTIM stim_s 0 V = v(busy) < 0.5*{vddd} ? {vddd} : 0
BEN en_s 0 V = time > 1u && v(acc) < {10.9*phase_ms} ? {vddd} : 0

VOUT out 0 dc {0.4 + 0.01*127}
VVDDA vdda 0 pwl(0 0 5u {vdd})
XS vdda vddd 0 out vrst e1 e2 pha phb dump dis dsleep pha_fb phb_fb dump_fb dis_fb drv_slice

VIL e1 l 0
RL l c 1k
CL c e2 1u

.options method=gear reltol=1e-4 abstol=1e-9 xtrtol=4
.tran 20n {tstop} 0 2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pha) v(phb) v(dsleep) v(busy) v(en) v(c) v(e2) i(vil)
run
rusage totcputime
wrdata wave.txt v(pha) v(phb) v(dsleep) v(busy) v(en) v(c) v(e2) i(vil)
.endc
.end
