* gadwall-ramp block fixture: bias, ramp_core and buffer with bench phases
* The deck includes its phase sources and sets trim.

VVDDA vdda 0 pwl(0 0 5u {vdd})
VVDDD vddd 0 pwl(0 0 5u {vddd})

* references, with 2 pF at each pin, up once VDDA is
VREF  vref_s 0 pwl(0 0 6u 0 8u 0.32)
RREF  vref_s vref 1k
CREF  vref 0 2p
VRST  vrst_s 0 pwl(0 0 6u 0 8u 0.4)
RRST  vrst_s vrst 1k
CRST  vrst 0 2p

* trim pins
.param tbit0 = {floor(trim/1) - 2*floor(trim/2)}
.param tbit1 = {floor(trim/2) - 2*floor(trim/4)}
.param tbit2 = {floor(trim/4) - 2*floor(trim/8)}
.param tbit3 = {floor(trim/8) - 2*floor(trim/16)}
VT0 trim0 0 dc {vddd*tbit0}
VT1 trim1 0 dc {vddd*tbit1}
VT2 trim2 0 dc {vddd*tbit2}
VT3 trim3 0 dc {vddd*tbit3}

XCORE vdda vddd 0 vref vrst int iota ph1 ph1e ph2 ph2e rst sleep sleep_buf
+ trim0 trim1 trim2 trim3 ph1_fb ph1e_fb ph2_fb ph2e_fb
+ sleep_hv sleepb_hv sleepbuf_hv sleepbufb_hv ramp_core
XBIAS vdda 0 sleep_hv sleepb_hv 0 iota ibuf vdda bias
XBUF vdda 0 int out out ibuf sleep_hv sleepb_hv sleepbuf_hv buffer

* loads: the logic's inputs on the feedback lines, and the pin
CFB1  ph1_fb  0 5f
CFB1E ph1e_fb 0 5f
CFB2  ph2_fb  0 5f
CFB2E ph2e_fb 0 5f
XLOAD out 0 cap_cmim w=36.5u l=36.5u
