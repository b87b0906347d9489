* gadwall-ramp stimulation H-bridge: switches, level shifters, sleep gating and gate feedback
.subckt hbridge VDDA VDDD VSS ISRC E1 E2 PHA PHB DUMP DIS DSLEEP
+ PHA_FB PHB_FB DUMP_FB DIS_FB DSLEEP_HV DSLEEPB_HV

* level shifters from the logic rail
XLS_PHA  VDDD VDDA VSS PHA  pha_hvb  level_shifter_outb
XLS_PHB  VDDD VDDA VSS PHB  phb_hvb  level_shifter_outb
XLS_DUMP VDDD VDDA VSS DUMP dump_hvb level_shifter_outb
XLS_DIS  VDDD VDDA VSS DIS  dis_hvb  level_shifter_outb

* The sleep line comes up asleep while VDDD is absent. Its high side alone then holds
* SA, SB and SX open and SC and SD closed, whatever state the other shifters took.
XLS_SLP  VDDD VDDA VSS DSLEEP DSLEEP_HV DSLEEPB_HV level_shifter_sleep

* SA, ISRC to E1 in phase A
XGA  xa pha_hvb DSLEEP_HV VDDA VSS hv_nor2
XDAP ga xa VDDA VDDA sg13_hv_pmos w=6u l=0.45u ng=2   ; SA's gate edges within 0.7 ns
XDAN ga xa VSS  VSS  sg13_hv_nmos w=3u l=0.45u ng=1   ; half the PMOS
* Body on VDDA, so the drain junction stays reversed whatever the floating electrode does.
XSA  E1 ga ISRC VDDA sg13_hv_pmos w=160u l=0.45u ng=16  ; 0.10 V at 1.61 mA with E1 at 2.15 V, slow_cold

* SB, ISRC to E2 in phase B
XGB  xb phb_hvb DSLEEP_HV VDDA VSS hv_nor2
XDBP gb xb VDDA VDDA sg13_hv_pmos w=6u l=0.45u ng=2   ; as XDAP
XDBN gb xb VSS  VSS  sg13_hv_nmos w=3u l=0.45u ng=1   ; as XDAN
XSB  E2 gb ISRC VDDA sg13_hv_pmos w=160u l=0.45u ng=16  ; matches SA

* SX, ISRC to VSS in the lead-in and the gap
* Break-before-make leaves ISRC open for about 8 ns at each change between SX and SA or
* SB, and the source pulls it up to VDDA. The charge parked there goes into the load when
* SA or SB closes, equally in both phases, but the source's output leaves saturation.
XGX  xx dump_hvb DSLEEP_HV VDDA VSS hv_nor2
XGXB xxb xx VDDA VSS hv_inv
XDXP gx xxb VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1  ; SX's gate edges within 0.7 ns
XDXN gx xxb VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1  ; half the PMOS
XSX  ISRC gx VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2   ; 0.11 V at 1.61 mA, the source has headroom to spare in the dump

* gate sense of SA and SB
* Skewed towards VDDA, so the sense reads open only late in the gate's rise. The
* interlock's loop delay covers the rest, which leaves 7 ns or more at the gates.
XFAP fa ga VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1   ; strong pull-up, trips near 0.6 VDDA
XFAN fa ga VSS  VSS  sg13_hv_nmos w=0.3u l=1u ng=1    ; weak pull-down
XFBP fb gb VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1   ; as XFAP
XFBN fb gb VSS  VSS  sg13_hv_nmos w=0.3u l=1u ng=1    ; as XFAN

* SC, E1 to VSS in phase B, dis and sleep
* Sleep closes SC only once SA reads open, so a sleep edge at the end of a phase keeps
* break-before-make without the sequencer's help.
XNC  nc phb_hvb dis_hvb VDDA VSS hv_nand2
XKC  kc fa DSLEEPB_HV VDDA VSS hv_nor2
XYC  yc nc kc VDDA VSS hv_nor2
XDCP gc yc VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1   ; SC's gate edges within 1 ns
XDCN gc yc VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1   ; half the PMOS
XSC  E1 gc VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8     ; 27 to 29 mV at 1.61 mA, all three corners

* SD, E2 to VSS in phase A, dis and sleep
XND  nd pha_hvb dis_hvb VDDA VSS hv_nand2
XKD  kd fb DSLEEPB_HV VDDA VSS hv_nor2
XYD  yd nd kd VDDA VSS hv_nor2
XDDP gd yd VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1   ; as XDCP
XDDN gd yd VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1   ; as XDCN
XSD  E2 gd VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8     ; matches SC

* SC and SD both closed; skewed low, so dis reads open only once both gates are near VSS
XFDPA fdn gc VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1  ; weak parallel pull-ups
XFDPB fdn gd VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1  ; as XFDPA
XFDNA fdn gc nfd VSS  sg13_hv_nmos w=2u l=0.45u ng=1  ; strong stack, trips near 0.3 VDDA
XFDNB nfd gd VSS VSS  sg13_hv_nmos w=2u l=0.45u ng=1  ; as XFDNA
XFD  fdis fdn VDDA VSS hv_inv

* gate feedback to the logic
XDSA VDDA VDDD VSS fa   PHA_FB  down_shifter
XDSB VDDA VDDD VSS fb   PHB_FB  down_shifter
XDSX VDDA VDDD VSS gx   DUMP_FB down_shifter
XDSD VDDA VDDD VSS fdis DIS_FB  down_shifter

.ends hbridge
