* gadwall-ramp driver fixture: bias, v2i and hbridge behind a held OUT, stim_ctrl co-simulated
* The deck sets width and pol, drives en_s and stim_s, includes its OUT, VDDA and load sources, and
* instantiates drv_slice once per case. The first slice closes stim_ctrl's gate feedback.
* VDDA rises from 0 V in 5 us, because at DC the awake bias has a second solution with no
* current (its start-up acts through a capacitor) and the operating point failed there.

.include $ROOT/tb/drv_slice.inc

VVDDD vddd 0 dc {vddd}

* VRST as the top fixture has it
VRST  vrst_s 0 dc 0.4
RRST  vrst_s vrst 1k
CRST  vrst 0 2p

* CLK as a digital clock at 100 kHz, rising every 10 us from 10 us (stim_ctrl_cosim.inc)
VCLKCTL clk_control 0 dc 0
.model clock d_osc(cntl_array=[-1 1] freq_array=[100k 100k] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n)
ACLK clk_control clk clock

* the deck's EN and STIM through the pads' source impedance, DONE high as in HOLD
REN  en_s en 1k
CEN  en 0 100f
VDONE done 0 dc {vddd}
RSTIM stim_s stim 1k
CSTIM stim 0 100f

* WIDTH and POL pins
.param wbit0 = {floor(width/1)  - 2*floor(width/2)}
.param wbit1 = {floor(width/2)  - 2*floor(width/4)}
.param wbit2 = {floor(width/4)  - 2*floor(width/8)}
.param wbit3 = {floor(width/8)  - 2*floor(width/16)}
.param wbit4 = {floor(width/16) - 2*floor(width/32)}
VW0 width0 0 dc {vddd*wbit0}
VW1 width1 0 dc {vddd*wbit1}
VW2 width2 0 dc {vddd*wbit2}
VW3 width3 0 dc {vddd*wbit3}
VW4 width4 0 dc {vddd*wbit4}
VPOL pol 0 dc {vddd*pol}

XSTIM vddd 0 clk en done stim width0 width1 width2 width3 width4 pol
+ pha_fb phb_fb dump_fb dis_fb pha phb dump dis dsleep busy stim_ctrl
CBUSY busy 0 10f
