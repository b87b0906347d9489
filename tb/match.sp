gadwall-ramp match bench: one conversion at code 85, held for five clocks
.param code = 85
.param trim = 8
.param vddd_on = 0
.include $ROOT/tb/top_fixture.inc

VVDDA vdda 0 pwl(0 0 2u {vdd})
.include $ROOT/tb/clock_match.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd})

.options method=gear reltol=1e-4 gmin=1e-10
.tran 20n {tstop} 0 1u
.param tstop = 1.0m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(clk) v(done) v(xdut.rst)
run
rusage totcputime
wrdata match.txt v(out) v(clk) v(done) v(xdut.rst)
.endc
.end
