* Defined starting state of the block fixture: both rails and both references up, the
* core asleep. Nodes that SLEEP leaves between devices that are all off, and the switch
* gates, are held where they rest in SLEEP for the operating point only. VDDD and the
* references are set to their final levels here; the deck sets VDDA before each run.
.ic v(xcore.cs_top)=0.4 v(xcore.cs_bot)=0.32 v(xcore.vg)=0.4 v(int)=0.4
.ic v(xbias.nk)=0 v(xbias.no1)=0 v(xbias.no2)=0
.ic v(xcore.xota.tail)={vdd} v(xcore.xota.pa)={vdd} v(xcore.xota.pb)={vdd} v(xcore.xota.pfoot)={vdd}
.ic v(xcore.xota.fa)=0 v(xcore.xota.fb)=0 v(xcore.xota.nfoot)=0 v(xcore.xota.nfoot2)=0
.ic v(xbuf.tail)={vdd}
.ic v(xcore.xsw.g1)=0 v(xcore.xsw.g1e)=0 v(xcore.xsw.g2)=0 v(xcore.xsw.g2e)=0
.ic v(xcore.xsw.g1b)={vdd} v(xcore.xsw.g1eb)={vdd} v(xcore.xsw.g2eb)={vdd}
.ic v(xcore.xsw.g5s)={vdd} v(xcore.xsw.g5sb)=0 v(xcore.xsw.g5h)={vdd}

.csparam vddd_level = {vddd}
.control
alter @vvddd[pwl] = [ 0 $&vddd_level 1 $&vddd_level ]
alter @vref[pwl] = [ 0 0.32 1 0.32 ]
alter @vrst[pwl] = [ 0 0.4 1 0.4 ]
.endc
