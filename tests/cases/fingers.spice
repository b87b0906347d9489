* made-up extraction: three fingers of one source, a flipped one among them
.subckt core VDDA VSS OUT BIAS
X0 OUT BIAS VDDA VDDA sg13_hv_pmos ad=0.17p pd=1.68u as=0.2p ps=2u w=0.5u l=4u pre_layout=0
X1 VDDA BIAS OUT VDDA sg13_hv_pmos ad=0.3p pd=3u as=0.1p ps=1u w=0.5u l=4u pre_layout=0
X2 OUT BIAS VDDA VDDA sg13_hv_pmos ad=0.17p pd=1.68u as=0.2p ps=2u w=0.5u l=4u pre_layout=0
X3 OUT VSS VDDA VDDA sg13_hv_pmos ad=0.17p pd=1.68u as=0.2p ps=2u w=0.5u l=4u pre_layout=0
X4 OUT BIAS VDDA VDDA sg13_hv_pmos ad=0.17p pd=1.68u as=0.2p ps=2u w=0.5u l=2u pre_layout=0
X5 VDDA VDDA VDDA VDDA sg13_hv_pmos ad=0.17p pd=1.68u as=0.2p ps=2u w=0.5u l=4u pre_layout=0
X6 VSS VSS cap_cmim l=12.86u w=12.86u
X7 OUT VSS cap_cmim l=12.86u w=12.86u
Cw0 OUT BIAS 1.5e-16
.ends
