gadwall-ramp ramp bench: one conversion at code 127
.param code = 127
.param trim = 8
.param vddd_on = 0
.include $ROOT/tb/top_fixture.inc

VVDDA vdda 0 pwl(0 0 2u {vdd})
.include $ROOT/tb/clock_ramp.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd})

.options method=gear reltol=1e-4 gmin=1e-10
.tran 20n {tstop} 0 1u
.param tstop = 1.40m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(clk) v(done) v(xdut.rst) v(xdut.xcore.xsw.g1) v(xdut.xcore.xsw.g1e) v(xdut.xcore.xsw.g2) v(xdut.xcore.xsw.g2e) v(xdut.int)
run
rusage totcputime
wrdata ramp.txt v(out) v(clk) v(done) v(xdut.rst) v(xdut.xcore.xsw.g1) v(xdut.xcore.xsw.g1e) v(xdut.xcore.xsw.g2) v(xdut.xcore.xsw.g2e) v(xdut.int)
.endc
.end
