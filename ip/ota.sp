* integrator OTA, PMOS-input folded cascode with offset trim

.subckt ota VDDA VSS INP INN OUT IBIAS SLEEP SLEEPB T0 T1 T2 T3 T0B T1B T2B T3B

* reference and sleep clamps
XM0 IBIAS IBIAS VDDA VDDA sg13_hv_pmos w=18u l=4u ng=36  ; 36 fingers of 0.5/4, 2 uA from the bias block
XMS0 IBIAS SLEEPB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1  ; switch only
XMS1 pcas SLEEPB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1  ; switch only
XMS2 ncas SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  ; switch only
XMS3 mir SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  ; switch only

* NMOS cascode bias
XMB1 ncas IBIAS VDDA VDDA sg13_hv_pmos w=4.5u l=4u ng=9  ; 0.5 uA
XMB2 ncas ncas nfoot VSS sg13_hv_nmos w=10u l=1u ng=2  ; same density as the output cascode
XMB3 nfoot ncas VSS VSS sg13_hv_nmos w=2u l=7u ng=1  ; triode, puts the folding nodes near 0.18 V

* PMOS cascode bias
XMB4 pcas ncas nfoot2 VSS sg13_hv_nmos w=10u l=1u ng=2  ; copy of the NMOS stack, 0.5 uA
XMB5 nfoot2 ncas VSS VSS sg13_hv_nmos w=2u l=7u ng=1  ; copy of the triode foot
XMB6 pcas pcas pfoot VDDA sg13_hv_pmos w=5u l=1u ng=1  ; same density as the top cascodes
XMB7 pfoot pcas VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1  ; triode, about 0.2 V across the top sources

* input pair
XM1 tail IBIAS VDDA VDDA sg13_hv_pmos w=18u l=4u ng=36  ; 2 uA, matched to the reference
XM2 fa INP tail tail sg13_hv_pmos w=20u l=2u ng=4  ; weak inversion, area for matching
XM3 fb INN tail tail sg13_hv_pmos w=20u l=2u ng=4  ; weak inversion, area for matching

* top sources and cascodes
XM4 pa IBIAS VDDA VDDA sg13_hv_pmos w=9u l=4u ng=18  ; 1 uA, matched to the reference
XM5 pb IBIAS VDDA VDDA sg13_hv_pmos w=9u l=4u ng=18  ; 1 uA, matched to the reference
XM6 mir pcas pa VDDA sg13_hv_pmos w=10u l=1u ng=2  ; short, only needs gain
XM7 OUT pcas pb VDDA sg13_hv_pmos w=10u l=1u ng=2  ; short, only needs gain

* NMOS cascodes and mirror
* The mirror sits at the bottom, so its diode node (mir, about 0.6 V) is close to
* OUT in reset. A PMOS mirror at the top would leave its diode node at VDDA minus a
* gate drive and make the systematic offset follow VDDA.
XM8 mir ncas fa VSS sg13_hv_nmos w=20u l=1u ng=4  ; weak inversion, VDSsat about 0.12 V
XM9 OUT ncas fb VSS sg13_hv_nmos w=20u l=1u ng=4  ; weak inversion, VDSsat about 0.12 V
XM10 fa mir VSS VSS sg13_hv_nmos w=48u l=2u ng=6  ; wide for headroom at 0.38 V, 2.4 uA
XM11 fb mir VSS VSS sg13_hv_nmos w=48u l=2u ng=6  ; wide for headroom at 0.38 V, 2.4 uA

* trim, fixed 8 units into fa
XT8 u8 IBIAS VDDA VDDA sg13_hv_pmos w=4u l=5.7u ng=8  ; 8 units of 38 nA, 2 mV each
XS8 fa VSS u8 VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1  ; always on, matches the steering switches

* trim, binary groups steered into fb or dumped to VSS
XT0 u0 IBIAS VDDA VDDA sg13_hv_pmos w=0.5u l=5.7u ng=1  ; 1 unit
XS0A fb T0B u0 VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1  ; switch only
XS0B VSS T0 u0 VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1  ; switch only
XT1 u1 IBIAS VDDA VDDA sg13_hv_pmos w=1u l=5.7u ng=2  ; 2 units
XS1A fb T1B u1 VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1  ; switch only
XS1B VSS T1 u1 VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1  ; switch only
XT2 u2 IBIAS VDDA VDDA sg13_hv_pmos w=2u l=5.7u ng=4  ; 4 units
XS2A fb T2B u2 VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1  ; switch only
XS2B VSS T2 u2 VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1  ; switch only
XT3 u3 IBIAS VDDA VDDA sg13_hv_pmos w=4u l=5.7u ng=8  ; 8 units
XS3A fb T3B u3 VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1  ; switch only
XS3B VSS T3 u3 VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1  ; switch only

.ends ota
