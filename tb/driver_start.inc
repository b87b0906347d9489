* Defined start of the driver asleep, for the decks on the top level
* Included after tb/top_start.inc (or tb/conversion.inc), which holds the DAC's nodes; the
* deck sets vdda_start.
* v2i asleep leaves Rset, its amplifiers' tails and inner nodes, the mirror's drains and
* ISRC between devices that are all off; each is held where sleep leaves it. Rset's middle
* node is left out: with it held, KLU stopped at the start ('out of memory').
.ic v(xdut.xv2i.net_a)=0 v(xdut.xv2i.net_b)=0 v(xdut.xv2i.nd)=0
+ v(xdut.xv2i.y1)=0 v(xdut.xv2i.y1d)=0 v(xdut.xv2i.c1)=0 v(xdut.isrc)=0
.ic v(xdut.xv2i.t1)={vdda_start} v(xdut.xv2i.t2)={vdda_start} v(xdut.xv2i.pd)={vdda_start}
+ v(xdut.xv2i.od)={vdda_start}
* The driver asleep: its sleep line's shifter and gates where sleep puts them, SC and SD
* closed, SA, SB and SX open, and the electrodes at VSS.
.ic v(xdut.dsleep_hv)={vdda_start} v(xdut.dsleepb_hv)=0 v(xdut.xhb.ga)={vdda_start}
+ v(xdut.xhb.gb)={vdda_start} v(xdut.xhb.gx)=0 v(xdut.xhb.gc)={vdda_start} v(xdut.xhb.gd)={vdda_start}
.ic v(e1)=0 v(e2)=0 v(ec)=0
.ic v(xdut.xhb.xls_pha.n)=0 v(xdut.xhb.xls_pha.nb)={vdda_start} v(xdut.xhb.xls_phb.n)=0
+ v(xdut.xhb.xls_phb.nb)={vdda_start} v(xdut.xhb.xls_dump.n)=0 v(xdut.xhb.xls_dump.nb)={vdda_start}
+ v(xdut.xhb.xls_dis.n)={vdda_start} v(xdut.xhb.xls_dis.nb)=0
+ v(xdut.xhb.xls_slp.n)={vdda_start} v(xdut.xhb.xls_slp.nb)=0
.ic v(xdut.xhb.xa)=0 v(xdut.xhb.xb)=0 v(xdut.xhb.xx)=0 v(xdut.xhb.xxb)={vdda_start}
+ v(xdut.xhb.fa)=0 v(xdut.xhb.fb)=0 v(xdut.xhb.fdis)={vdda_start}
