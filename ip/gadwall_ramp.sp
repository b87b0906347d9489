* gadwall-ramp top level
.subckt gadwall_ramp VDDA VDDD VSS CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TRIM0 TRIM1 TRIM2 TRIM3 VREF VRST OUT DONE
+ STIM WIDTH0 WIDTH1 WIDTH2 WIDTH3 WIDTH4 POL BUSY E1 E2

XLOGIC VDDD VSS CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ ph1_fb ph1e_fb ph2_fb ph2e_fb STIM WIDTH0 WIDTH1 WIDTH2 WIDTH3 WIDTH4 POL
+ pha_fb phb_fb dump_fb dis_fb ph1 ph1e ph2 ph2e rst sleep sleep_buf DONE
+ pha phb dump dis dsleep BUSY gadwall_logic

XCORE VDDA VDDD VSS VREF VRST int iota
+ ph1 ph1e ph2 ph2e rst sleep sleep_buf TRIM0 TRIM1 TRIM2 TRIM3
+ ph1_fb ph1e_fb ph2_fb ph2e_fb
+ sleep_hv sleepb_hv sleepbuf_hv sleepbufb_hv ramp_core

XBIAS VDDA VSS sleep_hv sleepb_hv dsleepb_hv iota ibuf idrv bias

XBUF VDDA VSS int OUT OUT ibuf sleep_hv sleepb_hv sleepbuf_hv buffer

* biphasic driver behind OUT
XV2I VDDA VSS OUT VRST idrv dsleep_hv dsleepb_hv isrc v2i

XHB VDDA VDDD VSS isrc E1 E2 pha phb dump dis dsleep pha_fb phb_fb dump_fb dis_fb
+ dsleep_hv dsleepb_hv hbridge

* top wiring, estimated
CW_INT  int  VSS 10f
CW_OUT  OUT  VSS 20f
CW_IOTA iota VSS 5f
CW_IBUF ibuf VSS 5f
CW_IDRV idrv VSS 5f
CW_ISRC isrc VSS 50f
.ends gadwall_ramp
