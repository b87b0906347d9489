* gadwall-ramp fixture pins, shared by the top level's and the DAC macro's fixtures:
* references, clock and enable, code and trim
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
