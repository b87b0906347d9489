* gadwall-ramp DAC macro: the specification's circuit, without the driver behind OUT
* The top level (ip/gadwall_ramp.sp) is this macro's blocks, wired the same way, with the
* driver (v2i, hbridge) beside them and one logic image that holds ramp_ctrl and stim_ctrl.
* The specification's rows but power are judged on this macro; the power rows, the driver's
* own rows and the whole chain on the top level. IDRV is the bias's driver branch, which the
* top level feeds to v2i; DSLEEPB is that branch's switch, low while the driver sleeps.
.subckt gadwall_dac VDDA VDDD VSS CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TRIM0 TRIM1 TRIM2 TRIM3 VREF VRST OUT DONE IDRV DSLEEPB

XLOGIC VDDD VSS CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ ph1_fb ph1e_fb ph2_fb ph2e_fb ph1 ph1e ph2 ph2e rst sleep sleep_buf DONE ramp_ctrl

XCORE VDDA VDDD VSS VREF VRST int iota
+ ph1 ph1e ph2 ph2e rst sleep sleep_buf TRIM0 TRIM1 TRIM2 TRIM3
+ ph1_fb ph1e_fb ph2_fb ph2e_fb
+ sleep_hv sleepb_hv sleepbuf_hv sleepbufb_hv ramp_core

XBIAS VDDA VSS sleep_hv sleepb_hv DSLEEPB iota ibuf IDRV bias

XBUF VDDA VSS int OUT OUT ibuf sleep_hv sleepb_hv sleepbuf_hv buffer

* top wiring, estimated, as in the top level
CW_INT  int  VSS 10f
CW_OUT  OUT  VSS 20f
CW_IOTA iota VSS 5f
CW_IBUF ibuf VSS 5f
CW_IDRV IDRV VSS 5f
.ends gadwall_dac
