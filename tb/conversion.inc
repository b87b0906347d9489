* Conversion run from a defined start, shared by the whole-circuit benches

* starting state
* The run starts with both rails up and EN low. SLEEP leaves both plates of Cs and the
* inner nodes of the sleeping bias, OTA and buffer between devices that are all off,
* and without these the operating point failed at one corner or another depending on
* the code (gmin and source stepping both gave up). Each is held, for the operating
* point only, where it rests in SLEEP. So are the switch gates, which SLEEP drives: at
* code 20 the point still failed on vref until S1's gates were held. The drawn core's
* inner nets carry their extracted, flat names (xsw_g1 for xsw.g1), because signoff
* maps a schematic path onto the extraction only for a cell at the deck's top level.
* The holds at VDDA are at the deck's starting VDDA (vdda_start, which every deck sets).
* The buffer's tail is held where SLEEP leaves it (0.1 to 0.4 V); held at VDDA, as it
* once was, it kicked OUT to -0.10 V as it released. The OTA's tail and folding nodes
* stay held at VDDA and VSS, although SLEEP leaves them near 0.585 VDDA: held there, the
* power bench's operating point at typ failed (CI run of commit cf58b76), with its trim
* nodes held too or not.
* Settle: as the holds release, int dips by up to 76 mV and is back within 1 mV of
* 0.40 V within 0.08 us, OUT stays within 1 mV of VSS, and VDDA's current is under 1 uA
* after 6 ns (first 20 us of the ramp, match, power and both supply decks at their
* corners, run by hand, 2026-12-25). Every figure skips the first 1 us: none is taken
* before EN rises at 32 us.
.ic v(xdut.xcore.cs_top)=0.4 v(xdut.xcore.cs_bot)=0.32 v(xdut.xcore.vg)=0.4 v(xdut.int)=0.4
.ic v(xdut.xbias.nk)=0 v(xdut.xbias.no1)=0 v(xdut.xbias.no2)=0
.ic v(xdut.xcore.xota_tail)={vdda_start} v(xdut.xcore.xota_pa)={vdda_start} v(xdut.xcore.xota_pb)={vdda_start}
+ v(xdut.xcore.xota_pfoot)={vdda_start}
.ic v(xdut.xcore.xota_fa)=0 v(xdut.xcore.xota_fb)=0 v(xdut.xcore.xota_nfoot)=0
+ v(xdut.xcore.xota_nfoot2)=0
.ic v(xdut.xbuf.tail)=0.3
.ic v(xdut.xcore.xsw_g1)=0 v(xdut.xcore.xsw_g1e)=0 v(xdut.xcore.xsw_g2)=0 v(xdut.xcore.xsw_g2e)=0
.ic v(xdut.xcore.xsw_g1b)={vdda_start} v(xdut.xcore.xsw_g1eb)={vdda_start} v(xdut.xcore.xsw_g2eb)={vdda_start}
.ic v(xdut.xcore.xsw_g5s)={vdda_start} v(xdut.xcore.xsw_g5sb)=0 v(xdut.xcore.xsw_g5h)={vdda_start}

* run options
* Breakpoints come from the PWL clock, so the time step is bounded at 1 us.
* gmin stays at its default of 1 pS. At 100 pS the integrator drifted by 0.16 mV a
* microsecond at slow_cold (1.3 nA on Cf), which added 1.6 mV to every step.
* XSPICE cuts trtol to 1 when a d_cosim is present, which doubled the time points of a
* co-simulated slice. At 7, ngspice's default, the extracted core at fast_hot made
* ngspice reject steps just after the logic had moved on, and Icarus reported a time
* reversal at every clock. xtrtol=4 had none on the same slice, at 10% more CPU.
.options method=gear reltol=1e-4 xtrtol=4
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
