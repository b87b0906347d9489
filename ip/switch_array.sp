* gadwall-ramp switch array, level shifters and sleep gating
.subckt switch_array VDDA VDDD VSS VREF VRST CS_TOP CS_BOT VG INT
+ PH1 PH1E PH2 PH2E RST SLEEP SLEEP_BUF T0 T1 T2 T3
+ PH1_FB PH1E_FB PH2_FB PH2E_FB
+ SLEEP_HV SLEEPB_HV SLEEPBUF_HV SLEEPBUFB_HV
+ T0_HV T1_HV T2_HV T3_HV T0B_HV T1B_HV T2B_HV T3B_HV

* level shifters from the logic rail
XLS_PH1  VDDD VDDA VSS PH1  ph1_hvb  level_shifter_outb
XLS_PH1E VDDD VDDA VSS PH1E ph1e_hvb level_shifter_outb
XLS_PH2  VDDD VDDA VSS PH2  ph2_hvb  level_shifter_outb
XLS_PH2E VDDD VDDA VSS PH2E ph2e_hvb level_shifter_outb
XLS_RST  VDDD VDDA VSS RST  rst_hv  rst_hvb  level_shifter
XLS_T0   VDDD VDDA VSS T0   T0_HV   T0B_HV   level_shifter
XLS_T1   VDDD VDDA VSS T1   T1_HV   T1B_HV   level_shifter
XLS_T2   VDDD VDDA VSS T2   T2_HV   T2B_HV   level_shifter
XLS_T3   VDDD VDDA VSS T3   T3_HV   T3B_HV   level_shifter

* Both sleep lines come up asleep while VDDD is absent, and the main one forces every
* switch into its SLEEP position below, so a random phase latch can never tie VREF to VSS.
XLS_SLP  VDDD VDDA VSS SLEEP     SLEEP_HV    SLEEPB_HV    level_shifter_sleep
XLS_SLPB VDDD VDDA VSS SLEEP_BUF SLEEPBUF_HV SLEEPBUFB_HV level_shifter_sleep

* sleep gating of the phase gates
XG1   g1   ph1_hvb  SLEEP_HV VDDA VSS hv_nor2
XG1E  g1e  ph1e_hvb SLEEP_HV VDDA VSS hv_nor2
XG2   g2   ph2_hvb  SLEEP_HV VDDA VSS hv_nor2
XG2E  g2e  ph2e_hvb SLEEP_HV VDDA VSS hv_nor2
XG1B  g1b  g1  VDDA VSS hv_inv
XG1EB g1eb g1e VDDA VSS hv_inv
XG2EB g2eb g2e VDDA VSS hv_inv

* S5 gates: series closed in RESET and SLEEP, shunt closed outside RESET
XG5S  g5s  rst_hvb SLEEPB_HV VDDA VSS hv_nand2
XG5SB g5sb g5s VDDA VSS hv_inv
XG5H  g5h  rst_hv  SLEEPB_HV VDDA VSS hv_nand2

* gate feedback to the logic
XDS1  VDDA VDDD VSS g1  PH1_FB  down_shifter
XDS1E VDDA VDDD VSS g1e PH1E_FB down_shifter
XDS2  VDDA VDDD VSS g2  PH2_FB  down_shifter
XDS2E VDDA VDDD VSS g2e PH2E_FB down_shifter

* S1, bottom plate to VREF
XS1N VREF g1  CS_BOT VSS  sg13_hv_nmos w=1u l=0.45u  ; 3 kOhm, settles in ns against 250 fF
XS1P VREF g1b CS_BOT VDDA sg13_hv_pmos w=1u l=0.45u  ; conducts only if VREF is raised

* S2, bottom plate to VSS
XS2 CS_BOT g2 VSS VSS sg13_hv_nmos w=1u l=0.45u  ; as S1's NMOS

* S3 and S4 are the same device with the same gate swing, so their charge on the top
* plate cancels. The half-size dummies each absorb the share of the switch beside them.
XS3  CS_TOP g1e  VRST   VSS sg13_hv_nmos w=0.6u l=0.45u  ; small channel charge
XS4  CS_TOP g2e  VG     VSS sg13_hv_nmos w=0.6u l=0.45u  ; matches S3
XD3  CS_TOP g1eb CS_TOP VSS sg13_hv_nmos w=0.3u l=0.45u  ; half of S3
XD4  CS_TOP g2eb CS_TOP VSS sg13_hv_nmos w=0.3u l=0.45u  ; half of S4

* S5 T-switch across Cf; the shunt holds the middle at VRST so the vg device sees no voltage in HOLD
XS5N INT g5s  s5mid VSS  sg13_hv_nmos w=0.6u l=0.45u  ; int side, passes 0.4 V
XS5P INT g5sb s5mid VDDA sg13_hv_pmos w=1.2u l=0.45u  ; int side, passes int up to 1.74 V
XS5V s5mid g5s VG VSS sg13_hv_nmos w=0.6u l=0.45u    ; vg side, at 0.4 V only
XS5H s5mid g5h VRST VSS sg13_hv_nmos w=0.6u l=0.45u  ; shunt to VRST

.ends switch_array

* HV logic for the sleep gating, on VDDA
.subckt hv_inv Y A VDDA VSS
XMP Y A VDDA VDDA sg13_hv_pmos w=1u l=0.45u  ; about twice the NMOS for equal edges
XMN Y A VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u  ; minimum length, half the PMOS
.ends hv_inv

.subckt hv_nor2 Y A B VDDA VSS
XMPA n A VDDA VDDA sg13_hv_pmos w=2u l=0.45u  ; stacked pair, doubled
XMPB Y B n    VDDA sg13_hv_pmos w=2u l=0.45u  ; as XMPA
XMNA Y A VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u  ; as hv_inv's NMOS
XMNB Y B VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u  ; as hv_inv's NMOS
.ends hv_nor2

.subckt hv_nand2 Y A B VDDA VSS
XMPA Y A VDDA VDDA sg13_hv_pmos w=1u l=0.45u  ; as hv_inv's PMOS
XMPB Y B VDDA VDDA sg13_hv_pmos w=1u l=0.45u  ; as hv_inv's PMOS
XMNA Y A n   VSS  sg13_hv_nmos w=1u l=0.45u  ; stacked pair, doubled
XMNB n B VSS VSS  sg13_hv_nmos w=1u l=0.45u  ; as XMNA
.ends hv_nand2
