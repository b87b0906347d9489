* Defined start of the whole-circuit benches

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
.ic v(xdut.xbias.nk)=0 v(xdut.xbias.no1)=0 v(xdut.xbias.no2)=0 v(xdut.xbias.no3)=0 v(xdut.xbias.no3s)=0
.ic v(xdut.xcore.xota_tail)={vdda_start} v(xdut.xcore.xota_pa)={vdda_start} v(xdut.xcore.xota_pb)={vdda_start}
+ v(xdut.xcore.xota_pfoot)={vdda_start}
.ic v(xdut.xcore.xota_fa)=0 v(xdut.xcore.xota_fb)=0 v(xdut.xcore.xota_nfoot)=0
+ v(xdut.xcore.xota_nfoot2)=0
.ic v(xdut.xbuf.tail)=0.3
.ic v(xdut.xcore.xsw_g1)=0 v(xdut.xcore.xsw_g1e)=0 v(xdut.xcore.xsw_g2)=0 v(xdut.xcore.xsw_g2e)=0
.ic v(xdut.xcore.xsw_g1b)={vdda_start} v(xdut.xcore.xsw_g1eb)={vdda_start} v(xdut.xcore.xsw_g2eb)={vdda_start}
.ic v(xdut.xcore.xsw_g5s)={vdda_start} v(xdut.xcore.xsw_g5sb)=0 v(xdut.xcore.xsw_g5h)={vdda_start}
