gadwall-ramp supply bench: code 127 from sleep at VDDA 3.0 V and 3.6 V, then a sag in hold
.param code = 127
.param trim = 8
.param vddd_on = 0
.include $ROOT/tb/top_fixture.inc

* 3.0 V for the first conversion, 3.6 V in sleep before the second, 3.0 V again in its hold
VVDDA vdda 0 pwl(0 0 2u 3.0 1410u 3.0 1420u 3.6 2800u 3.6 2810u 3.0)
.include $ROOT/tb/clock_supply.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd} 1400u {vddd} 1400.0005u 0 1432u 0 1432.0005u {vddd})

.options method=gear reltol=1e-4 gmin=1e-10
.tran 20n 2.86m 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(clk) v(done) v(xdut.rst)
run
rusage totcputime
wrdata supply.txt v(out) v(clk) v(done) v(xdut.rst)
.endc
.end
