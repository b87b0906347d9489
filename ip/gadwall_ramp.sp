* gadwall-ramp top level
.subckt gadwall_ramp VDDA VDDD VSS CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TRIM0 TRIM1 TRIM2 TRIM3 VREF VRST OUT DONE

XCTRL VDDD VSS CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ ph1_fb ph1e_fb ph2_fb ph2e_fb ph1 ph1e ph2 ph2e rst sleep sleep_buf DONE ramp_ctrl

XCORE VDDA VDDD VSS VREF VRST int iota
+ ph1 ph1e ph2 ph2e rst sleep sleep_buf TRIM0 TRIM1 TRIM2 TRIM3
+ ph1_fb ph1e_fb ph2_fb ph2e_fb
+ sleep_hv sleepb_hv sleepbuf_hv sleepbufb_hv ramp_core

XBIAS VDDA VSS sleep_hv sleepb_hv iota ibuf bias

XBUF VDDA VSS int OUT OUT ibuf sleep_hv sleepb_hv sleepbuf_hv buffer

* top wiring, estimated
CW_INT  int  VSS 10f
CW_OUT  OUT  VSS 20f
CW_IOTA iota VSS 5f
CW_IBUF ibuf VSS 5f
.ends gadwall_ramp
