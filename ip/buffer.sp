* buffer: two-stage Miller, PMOS input, unity gain into 2 pF
.subckt buffer VDDA VSS INP INN OUT IBIAS SLEEP SLEEPB PRESET

* reference and tail
XMD IBIAS IBIAS VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2       ; takes the 1 uA sink, moderate inversion
XMT tail IBIAS VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2        ; 1 uA, at XMD's density for a low VSDsat at 1.74 V input

* input pair, bulk on tail
XM1 n3 INN tail tail sg13_hv_pmos w=40u l=1u ng=8           ; weak inversion for headroom and gm
XM2 n1 INP tail tail sg13_hv_pmos w=40u l=1u ng=8           ; matches XM1

* mirror load
XM3 n3 n3 VSS VSS sg13_hv_nmos w=10u l=2u ng=2              ; l=2u as XM5, so XM5 is exactly 6 of these
XM4 n1 n3 VSS VSS sg13_hv_nmos w=10u l=2u ng=2              ; matches XM3

* second stage
XM5 OUT n1 VSS VSS sg13_hv_nmos w=60u l=2u ng=12            ; 6 x XM3 for 6 x its current, zero systematic offset
XM6 OUT IBIAS VDDA VDDA sg13_hv_pmos w=24u l=2u ng=6        ; 3 uA

* compensation
XRZ n1 nz VSS rppd w=0.5u l=40u b=0                         ; nulling resistor, zero near the output pole
XCC nz OUT cap_cmim w=44.7u l=44.7u                         ; 3 pF, bottom plate on OUT

* sleep
XSD IBIAS SLEEPB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1   ; switch only, IBIAS to VDDA in sleep
XS1 n1 SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1         ; switch only, n1 to VSS in sleep so XM5 is off

* Wake preset. The bias comes up with the OTA while PRESET still holds OUT at VSS and
* ties n1 to the mirror's diode, so n1 starts the wake at its working level. Released
* from n1 = 0, the wake ended with n1 climbing 0.5 V through XCC and OUT overshot VRST
* by 0.3 V. The 1 uA tail keeps the slew below what XM6 can feed into XCC and the load,
* so XM5 never turns off on the way up.
XSO OUT PRESET VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1         ; holds OUT at VSS against XM6 in the preset clock
XSP n1 PRESET n3 VSS sg13_hv_nmos w=1u l=0.45u ng=1          ; minimum switch, no DC current once n1 equals n3
.ends buffer
