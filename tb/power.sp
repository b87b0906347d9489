gadwall-ramp power bench: a conversion to code 20, sleep with CLK running, then EN and CLK stopped together (CLK low)
.param code = 20
.param trim = 8
.param vddd_on = 0
.include $ROOT/tb/top_fixture.inc

VVDDA vdda 0 pwl(0 0 2u {vdd})
.include $ROOT/tb/clock_power.inc
VEN  en_s 0 pwl(0 0 32u 0 32.0005u {vddd} 300u {vddd} 300.0005u 0 612u 0 612.0005u {vddd} 1007.5u {vddd} 1007.5005u 0)

.options method=gear reltol=1e-4 gmin=1e-10
.tran 20n 1.07m 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(clk) v(done) v(xdut.rst) i(vvdda) i(vvddd)
run
rusage totcputime
wrdata power.txt v(out) v(clk) v(done) v(xdut.rst) i(vvdda) i(vvddd)
.endc
.end
