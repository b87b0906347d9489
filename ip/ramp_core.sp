* gadwall-ramp stepping core: OTA, switch array and capacitors
.subckt ramp_core VDDA VDDD VSS VREF VRST INT IOTA
+ PH1 PH1E PH2 PH2E RST SLEEP SLEEP_BUF T0 T1 T2 T3
+ PH1_FB PH1E_FB PH2_FB PH2E_FB
+ SLEEP_HV SLEEPB_HV SLEEPBUF_HV SLEEPBUFB_HV

XSW VDDA VDDD VSS VREF VRST cs_top cs_bot vg INT
+ PH1 PH1E PH2 PH2E RST SLEEP SLEEP_BUF T0 T1 T2 T3
+ PH1_FB PH1E_FB PH2_FB PH2E_FB
+ SLEEP_HV SLEEPB_HV SLEEPBUF_HV SLEEPBUFB_HV
+ tr0 tr1 tr2 tr3 tr0b tr1b tr2b tr3b switch_array

XCAP cs_top cs_bot vg INT VSS cap_array

XOTA VDDA VSS VRST vg INT IOTA SLEEP_HV SLEEPB_HV tr0 tr1 tr2 tr3 tr0b tr1b tr2b tr3b ota

* Without a load on int, each transfer's kick pulled vg and int down together by about
* 0.17 V, to 0.23 V, out of the OTA's output range, and ngspice stopped in the recovery.
* 1 pF keeps the kick near 57 mV. The OTA runs on 2 uA so that it still settles a
* transfer within the 0.46 us of the droop bench's 1 MHz steps.
XCINT INT VSS cap_cmim w=25.8u l=25.8u  ; 1 pF, keeps the transfer kick near 57 mV (above)

.ends ramp_core
