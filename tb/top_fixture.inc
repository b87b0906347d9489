* gadwall-ramp top-level fixture, included by the whole-circuit benches
* The deck includes one view of the logic, sets code and trim, and drives VDDA, VDDD,
* clk_s and en_s.
.include $ROOT/ip/gadwall_ramp.sp

* references, with 2 pF at each pin
VREF  vref_s 0 pwl(0 0.32)
RREF  vref_s vref 1k
CREF  vref 0 2p
VRST  vrst_s 0 pwl(0 0.4)
RRST  vrst_s vrst 1k
CRST  vrst 0 2p

* clock and enable through the pad's source impedance
RCLK clk_s clk 1k
CCLK clk 0 100f
REN  en_s en 1k
CEN  en 0 100f

* code and trim pins
.param bit0 = {floor(code/1)  - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param bit6 = {floor(code/64) - 2*floor(code/128)}
.param tbit0 = {floor(trim/1) - 2*floor(trim/2)}
.param tbit1 = {floor(trim/2) - 2*floor(trim/4)}
.param tbit2 = {floor(trim/4) - 2*floor(trim/8)}
.param tbit3 = {floor(trim/8) - 2*floor(trim/16)}
VC0 code0 0 dc {vddd*bit0}
VC1 code1 0 dc {vddd*bit1}
VC2 code2 0 dc {vddd*bit2}
VC3 code3 0 dc {vddd*bit3}
VC4 code4 0 dc {vddd*bit4}
VC5 code5 0 dc {vddd*bit5}
VC6 code6 0 dc {vddd*bit6}
VT0 trim0 0 dc {vddd*tbit0}
VT1 trim1 0 dc {vddd*tbit1}
VT2 trim2 0 dc {vddd*tbit2}
VT3 trim3 0 dc {vddd*tbit3}

* driver pins. STIM stays low, WIDTH is 1 and POL low, unless a deck sets stim_at, width
* or pol after including this file (ngspice takes a parameter's last definition).
.param stim_at = 1
.param width = 0
.param pol = 0
.param wbit0 = {floor(width/1)  - 2*floor(width/2)}
.param wbit1 = {floor(width/2)  - 2*floor(width/4)}
.param wbit2 = {floor(width/4)  - 2*floor(width/8)}
.param wbit3 = {floor(width/8)  - 2*floor(width/16)}
.param wbit4 = {floor(width/16) - 2*floor(width/32)}
VSTIM stim_s 0 pwl(0 0 {stim_at} 0 {stim_at + 0.5n} {vddd})
RSTIM stim_s stim 1k
VW0 width0 0 dc {vddd*wbit0}
VW1 width1 0 dc {vddd*wbit1}
VW2 width2 0 dc {vddd*wbit2}
VW3 width3 0 dc {vddd*wbit3}
VW4 width4 0 dc {vddd*wbit4}
VPOL pol 0 dc {vddd*pol}

XDUT vdda vddd 0 clk en code0 code1 code2 code3 code4 code5 code6
+ trim0 trim1 trim2 trim3 vref vrst out done
+ stim width0 width1 width2 width3 width4 pol busy e1 e2 gadwall_ramp

* loads
XLOAD out 0 cap_cmim w=36.5u l=36.5u
CDONE done 0 10f
CBUSY busy 0 10f

* electrode model, 1 kohm in series with 1 uF
RE e1 ec 1k
CE ec e2 1u
