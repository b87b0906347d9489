* bias: beta multiplier on rppd with start-up, sleep and two current sinks
.subckt bias VDDA VSS SLEEP SLEEPB DSLEEPB IOTA IBUF IDRV

* beta multiplier
XMP1 ncas pb VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1      ; long for supply rejection
XMP2 pb pb VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1        ; diode, matches XMP1
XMD ncas ncas nb VSS sg13_hv_nmos w=5u l=2u ng=1        ; cascode gate reference, stacked on XMN1
XMN1 nb nb VSS VSS sg13_hv_nmos w=10u l=2u ng=1         ; unit, moderate inversion at 0.5 uA
XMC2 pb ncas nk VSS sg13_hv_nmos w=5u l=2u ng=1         ; holds XMN2 drain steady against VDDA
XMN2 nk nb ns VSS sg13_hv_nmos w=80u l=2u ng=8          ; 8 units
XR1 ns r1 VSS rppd w=0.5u l=82u b=0                     ; 3 x 82 um sets 0.5 uA
XR2 r1 r2 VSS rppd w=0.5u l=82u b=0                     ; as XR1, the three in series
XR3 r2 VSS VSS rppd w=0.5u l=82u b=0                    ; as XR1

* outputs, the OTA's 4 units (2 uA) and the buffer's 2 units (1 uA)
XMO1 no1 nb VSS VSS sg13_hv_nmos w=40u l=2u ng=4        ; 2 uA, keeps the loaded OTA settling within 70 ns
XMO1C IOTA ncas no1 VSS sg13_hv_nmos w=20u l=2u ng=4    ; cascode, same density as XMD
XMO2 no2 nb VSS VSS sg13_hv_nmos w=20u l=2u ng=2        ; 2 units of XMN1, 1 uA for the buffer
XMO2C IBUF ncas no2 VSS sg13_hv_nmos w=10u l=2u ng=2    ; cascode, same density as XMD

* The driver's branch, 4 units (2 uA) for v2i, is open while the driver sleeps,
* which is most of every conversion and all of SLEEP.
XMO3 no3 nb VSS VSS sg13_hv_nmos w=40u l=2u ng=4        ; 2 uA, as XMO1
XMO3S no3s DSLEEPB no3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; switch only, a few mV at 2 uA
XMO3C IDRV ncas no3s VSS sg13_hv_nmos w=20u l=2u ng=4   ; cascode, as XMO1C

* start-up
XCST st VDDA cap_cmim w=11.5u l=11.5u                   ; 0.2 pF lifts st with VDDA at power-up
* The injection is four long devices in series, so that it is bounded at 2.2 to 3.0 uA
* (slow_cold to fast_hot, nb at VSS) against the 51 to 69 uA of a single 1/1 device, which
* drove nb, and with it every mirror output, tens of times past its working level at wake.
XMS1 pb st ns1 VSS sg13_hv_nmos w=0.3u l=10u ng=1       ; 0.3/40 in all, bounds the injection near 5 units
XMS2 ns1 st ns2 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; as XMS1, 10 um is the kit's longest
XMS3 ns2 st ns3 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; as XMS1
XMS4 ns3 st nx VSS sg13_hv_nmos w=0.3u l=10u ng=1       ; as XMS1
XMSE nx SLEEPB nb VSS sg13_hv_nmos w=1u l=1u ng=1       ; opens the injection path in sleep
XMK st nb VSS VSS sg13_hv_nmos w=40u l=2u ng=4          ; 4 units, about 2 uA at nb's working level, ends the injection within 0.2 us

* sleep
XMSP pb SLEEPB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 ; switch only, pb to VDDA in sleep
XMSN nb SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1    ; switch only, nb to VSS in sleep
XMSC ncas SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  ; switch only, ncas to VSS in sleep
XMSS st SLEEPB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1  ; presets st high so wake restarts the loop
.ends bias
