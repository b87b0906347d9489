* buffer: two-stage Miller, PMOS input, unity gain into 2 pF
.subckt buffer VDDA VSS INP INN OUT IBIAS SLEEP SLEEPB

* reference and tail
XMD IBIAS IBIAS VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2       ; takes the 1 uA sink, moderate inversion
XMT tail IBIAS VDDA VDDA sg13_hv_pmos w=16u l=2u ng=4       ; 2 uA, wide for a low VSDsat at 1.74 V input

* input pair, bulk on tail
XM1 n3 INN tail tail sg13_hv_pmos w=40u l=1u ng=8           ; weak inversion for headroom and gm
XM2 n1 INP tail tail sg13_hv_pmos w=40u l=1u ng=8

* mirror load
XM3 n3 n3 VSS VSS sg13_hv_nmos w=10u l=2u ng=2
XM4 n1 n3 VSS VSS sg13_hv_nmos w=10u l=2u ng=2

* second stage
XM5 OUT n1 VSS VSS sg13_hv_nmos w=30u l=2u ng=6             ; 3 x XM3 at equal density, zero systematic offset
XM6 OUT IBIAS VDDA VDDA sg13_hv_pmos w=24u l=2u ng=6        ; 3 uA

* compensation
XRZ n1 nz VSS rppd w=0.5u l=40u b=0                         ; nulling resistor, zero near the output pole
XCC nz OUT cap_cmim w=44.7u l=44.7u                         ; 3 pF, bottom plate on OUT
CCCP OUT VSS 80f                                            ; wire-load estimate, XCC bottom plate to substrate

* sleep
XSD IBIAS SLEEPB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XS1 n1 SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSO OUT SLEEP VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1         ; holds OUT at VSS in sleep
.ends buffer
