* gadwall-ramp top-level fixture, included by the benches of the power rows, the whole chain
* and the design runs on the top level. The deck includes one view of gadwall_logic, sets
* code and trim, and drives VDDA, VDDD, clk_s and en_s.
.include $ROOT/ip/gadwall_ramp.sp
.include $ROOT/tb/fixture_pins.inc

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
