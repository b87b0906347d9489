* Defined starting state of the block fixture: both rails and both references up, the
* core asleep. Nodes that SLEEP leaves between devices that are all off, and the switch
* gates, are held where they rest in SLEEP for the operating point only. VDDD and the
* references are set to their final levels here; the deck sets VDDA before each run.
* The core's inner nets carry their extracted, flat names (xsw_g1 for xsw.g1), as in the
* whole-circuit decks, and the trim search includes this file in decks of its own.
* The holds are those of the whole-circuit decks (see the conversion run's starting
* state), at the corner's VDDA, and settle the same way long before any figure is taken.
.ic v(xcore.cs_top)=0.4 v(xcore.cs_bot)=0.32 v(xcore.vg)=0.4 v(int)=0.4
.ic v(xbias.nk)=0 v(xbias.no1)=0 v(xbias.no2)=0
.ic v(xcore.xota_tail)={vdd} v(xcore.xota_pa)={vdd} v(xcore.xota_pb)={vdd} v(xcore.xota_pfoot)={vdd}
.ic v(xcore.xota_fa)=0 v(xcore.xota_fb)=0 v(xcore.xota_nfoot)=0 v(xcore.xota_nfoot2)=0
.ic v(xbuf.tail)=0.3
.ic v(xcore.xsw_g1)=0 v(xcore.xsw_g1e)=0 v(xcore.xsw_g2)=0 v(xcore.xsw_g2e)=0
.ic v(xcore.xsw_g1b)={vdd} v(xcore.xsw_g1eb)={vdd} v(xcore.xsw_g2eb)={vdd}
.ic v(xcore.xsw_g5s)={vdd} v(xcore.xsw_g5sb)=0 v(xcore.xsw_g5h)={vdd}

.csparam vddd_level = {vddd}
.control
alter @vvddd[pwl] = [ 0 $&vddd_level 1 $&vddd_level ]
alter @vref[pwl] = [ 0 0.32 1 0.32 ]
alter @vrst[pwl] = [ 0 0.4 1 0.4 ]
.endc
