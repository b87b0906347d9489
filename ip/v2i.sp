* v2i: current source I = (OUT - VRST) / Rset x 50 into ISRC, Rset 50 kohm
.subckt v2i VDDA VSS OUT VRST IDRV SLEEP SLEEPB ISRC

* bias from IDRV, 2 uA
XMB0 IDRV IDRV VDDA VDDA sg13_hv_pmos w=4u l=4u ng=4        ; 4 units of 1/4, 0.5 uA each
XMB1 nbn IDRV VDDA VDDA sg13_hv_pmos w=2u l=4u ng=2         ; 1 uA into the cascode reference
XMB2 nbn nbn VSS VSS sg13_hv_nmos w=0.5u l=8u ng=1          ; weak device, nbn near 1.2 V puts XMS2 drain near XMS drain
XMB3 vcas nbn VSS VSS sg13_hv_nmos w=0.5u l=8u ng=1          ; copy of XMB2, 1 uA
XMB4 vcas vcas VDDA VDDA sg13_hv_pmos w=3u l=10u ng=1       ; VDDA minus 1.1 to 1.2 V for the PMOS cascodes

* input amplifier, two stages
XA1T t1 IDRV VDDA VDDA sg13_hv_pmos w=2u l=4u ng=2          ; 1 uA tail
XA1M y1d net_a t1 t1 sg13_hv_pmos w=20u l=2u ng=4           ; weak inversion, area for matching
XA1P y1 OUT t1 t1 sg13_hv_pmos w=20u l=2u ng=4              ; weak inversion, area for matching
XA1D y1d y1d VSS VSS sg13_hv_nmos w=4u l=4u ng=1            ; long for gain
XA1N y1 y1d VSS VSS sg13_hv_nmos w=4u l=4u ng=1             ; mirror of XA1D
XA1G gx y1 VSS VSS sg13_hv_nmos w=8u l=4u ng=2              ; 1 uA at XA1D's density, so y1 rests at XA1D's gate
XA1L gx IDRV VDDA VDDA sg13_hv_pmos w=2u l=4u ng=2          ; 1 uA load, lifts gx to VDDA minus 0.2 V
XC1 gx c1 cap_cmim w=26u l=26u                              ; 1 pF Miller capacitor
XRZ1 c1 y1 VSS rppd w=0.5u l=48u b=0                        ; 50 kohm, moves the Miller zero past the crossover

* follower and Rset
XMX VDDA gx net_a VSS sg13_hv_nmos w=80u l=1u ng=8          ; wide, keeps gx below VDDA minus 0.15 V at OUT 1.74 V
* The follower always carries 2 uA more than Rset does. Without it, below about code 5 the
* follower's source resistance exceeds Rset and the two amplifiers limit-cycle against each other.
XMK net_a nbn VSS VSS sg13_hv_nmos w=1u l=8u ng=2           ; 2 units of XMB2, leaves at net_a so none of it flows in Rset
XR1 net_a r1 VSS rppd w=1u l=97u b=0                        ; 50 kohm in two; rppd spreads 10% and drifts 170 ppm/K, rhigh 25%
XR2 r1 net_b VSS rppd w=1u l=97u b=0                        ; as XR1

* bottom amplifier, one stage
XA2T t2 IDRV VDDA VDDA sg13_hv_pmos w=2u l=4u ng=2          ; 1 uA tail
XA2M gsd net_b t2 t2 sg13_hv_pmos w=20u l=2u ng=4           ; as XA1M
XA2P gs VRST t2 t2 sg13_hv_pmos w=20u l=2u ng=4             ; as XA1P
XA2D gsd gsd VSS VSS sg13_hv_nmos w=20u l=2u ng=2           ; weak inversion, rests near gs at code 0
XA2N gs gsd VSS VSS sg13_hv_nmos w=20u l=2u ng=2            ; mirror of XA2D
XC2 gs VSS cap_cmim w=45u l=45u                             ; 3 pF, the sink stage has a gain up to 7

* sink and its copy into the PMOS mirror
XMS net_b gs ns VSS sg13_hv_nmos w=40u l=2u ng=4            ; 32 uA at 0.25 V drain-source
XRS ns VSS VSS rppd w=1u l=19u b=0                          ; 5 kohm, bounds the sink loop's gain
XMS2 nd gs ns2 VSS sg13_hv_nmos w=40u l=2u ng=4             ; copy of XMS
XRS2 ns2 VSS VSS rppd w=1u l=19u b=0                        ; copy of XRS
XMCN pg nbn nd VSS sg13_hv_nmos w=40u l=1u ng=4             ; holds XMS2's drain near XMS's

* PMOS mirror, 1:50
XMR pd pg VDDA VDDA sg13_hv_pmos w=48u l=0.6u ng=8          ; unit of the output, 32 uA at full scale
XMCR pg vcas pd VDDA sg13_hv_pmos w=48u l=0.5u ng=8         ; wide-swing cascode, pg is the diode node
XMO od pg VDDA VDDA sg13_hv_pmos w=2400u l=0.6u ng=400      ; 50 units, 1.6 mA with 0.3 V across
XMCO ISRC vcas od VDDA sg13_hv_pmos w=2400u l=0.5u ng=400   ; 50 units, holds 1.61 mA to ISRC 2.45 V at VDDA 3.0 V

* sleep
XSB IDRV SLEEPB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1    ; switch only
XSC vcas SLEEPB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1    ; switch only
XSG pg SLEEPB VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1      ; switch only
XSX gx SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1         ; switch only
XSS gs SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1         ; switch only
XSN nbn SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1        ; switch only
.ends v2i
