* Conversion run from a defined start, shared by the whole-circuit benches
.include $ROOT/tb/top_start.inc

* run options
* Breakpoints come from the PWL clock, so the time step is bounded at 1 us.
* gmin stays at its default of 1 pS. At 100 pS the integrator drifted by 0.16 mV a
* microsecond at slow_cold (1.3 nA on Cf), which added 1.6 mV to every step.
* XSPICE cuts trtol to 1 when a d_cosim is present, which doubled the time points of a
* co-simulated slice. At 7, ngspice's default, the extracted core at fast_hot made
* ngspice reject steps just after the logic had moved on, and Icarus reported a time
* reversal at every clock. xtrtol=4 had none on the same slice, at 10% more CPU.
* With the driver in the top the operating point at slow_cold (and at typ with VDDA at
* 3.6 V) ran out of iterations in gmin and source stepping, although it converged with any
* one of the H-bridge's parts left out. More iterations and source steps find it.
.options method=gear reltol=1e-4 xtrtol=4 itl1=1000 itl6=500
.tran 20n {tstop} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(clk) v(en) v(done) v(xdut.rst) v(xdut.int) i(vvdda) i(vvddd) v(xdut.xcore.xsw_g1) v(xdut.xcore.xsw_g1e) v(xdut.xcore.xsw_g2) v(xdut.xcore.xsw_g2e)
run
rusage totcputime
wrdata wave.txt v(out) v(clk) v(en) v(done) v(xdut.rst) v(xdut.int) i(vvdda) i(vvddd) v(xdut.xcore.xsw_g1) v(xdut.xcore.xsw_g1e) v(xdut.xcore.xsw_g2) v(xdut.xcore.xsw_g2e)
.endc
