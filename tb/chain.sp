gadwall-ramp whole chain: a code-127 conversion, then one pulse of WIDTH 10 into the electrode model, logic co-simulated
* The sequencer holds dis for 500 clocks after EN rises, so STIM comes at 5.1 ms.
.param code = 127
.param trim = 8
.param tmax = 1u
.include $ROOT/tb/logic_cosim.inc
.include $ROOT/tb/top_fixture.inc
.param stim_at = 5.1m
.param width = 9
.param tstop = {stim_at + (2*width + 16) * 10u}

.param vdda_start = {vdd}
VVDDA vdda 0 dc {vdd}
VVDDD vddd 0 dc {vddd}
.include $ROOT/tb/clock_chain.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd})

.include $ROOT/tb/top_start.inc
.include $ROOT/tb/driver_start.inc
.options method=gear reltol=1e-4 xtrtol=4 itl1=1000 itl6=500
.tran 20n {tstop} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(clk) v(en) v(done) v(busy) v(e1) v(e2) v(ec) i(vvdda) i(vvddd) v(xdut.pha) v(xdut.phb) v(xdut.dsleep)
run
rusage totcputime
wrdata wave.txt v(out) v(clk) v(en) v(done) v(busy) v(e1) v(e2) v(ec) i(vvdda) i(vvddd) v(xdut.pha) v(xdut.phb) v(xdut.dsleep)
.endc
.end
