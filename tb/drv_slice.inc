* gadwall-ramp driver slice: bias, v2i and hbridge on one VDDA
.subckt drv_slice VDDA VDDD VSS OUT VRST E1 E2 PHA PHB DUMP DIS DSLEEP PHA_FB PHB_FB DUMP_FB DIS_FB
* the DAC holds, so its bias is awake and the OTA's and buffer's sinks draw from VDDA
XBIAS VDDA VSS VSS VDDA dsleepb_hv iota ibuf idrv bias
VIOTA VDDA iota 0
VIBUF VDDA ibuf 0
XV2I VDDA VSS OUT VRST idrv dsleep_hv dsleepb_hv isrc v2i
XHB VDDA VDDD VSS isrc E1 E2 PHA PHB DUMP DIS DSLEEP PHA_FB PHB_FB DUMP_FB DIS_FB dsleep_hv dsleepb_hv hbridge
.ends drv_slice
