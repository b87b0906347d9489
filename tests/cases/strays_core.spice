* ramp_core, extracted by Magic
.subckt ramp_core VDDA VDDD VSS VREF VRST INT IOTA
X0 cs_top cs_bot cap_cmim w=12.86u l=12.86u
X1 VREF XSW_g1 cs_bot VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u
X2 VREF XSW_g1b cs_bot VDDA sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u
+ l=0.45u
X3 cs_bot XSW_g2 VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u
X4 cs_top XSW_G1E VRST VSS sg13_hv_nmos ad=0.2p pd=1.88u as=0.2p ps=1.88u w=0.6u l=0.45u
X5 cs_top XSW_g2e vg VSS sg13_hv_nmos ad=0.2p pd=1.88u as=0.2p ps=1.88u w=0.6u l=0.45u
X6 cs_top xsw_g1eb cs_top VSS sg13_hv_nmos ad=0.1p pd=1.28u as=0.1p ps=1.28u w=0.3u l=0.45u
X7 cs_top XSW_g2eb cs_top VSS sg13_hv_nmos ad=0.1p pd=1.28u as=0.1p ps=1.28u w=0.3u l=0.45u
X8 vg INT cap_cmim w=12.86u l=12.86u
Cw0 cs_top XSW_g1 0.6f
Cw1 xsw_g1 CS_TOP 4e-16
Cw2 XSW_g2 cs_top 5e-16
* early gates
Cw3 cs_top XSW_g1e 8e-16
Cw4 XSW_G2E cs_top 0.3f
* plate to plate, beside the device X0
Cw5 cs_top cs_bot 0.7f
Cw6 cs_bot cs_top 5e-16
Cw7 cs_top
+ vg 2.5e-16
* not onto the top plate
Cw8 XSW_g1 VSS 3f
Cw9 cs_top VSS 2e-15
Cw10 XSW_g2 XSW_g1b 1f
Cw11 XSW_g1eb XSW_g2eb 0.4f
.ends
