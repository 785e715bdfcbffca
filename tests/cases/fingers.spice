* three fingers of one switch, the middle one drawn the other way round, and one device of another gate
.subckt sw A B G NW VSS
X0 A G B NW sg13_hv_pmos ad=1p pd=4u as=2p ps=8u w=4u l=0.4u pre_layout=0
X1 B G A NW sg13_hv_pmos ad=3p pd=12u as=5p ps=20u w=4u l=0.4u pre_layout=0
X2 A G B NW sg13_hv_pmos ad=7p pd=28u as=11p ps=44u w=4u l=0.4u pre_layout=0
X3 A B VSS VSS sg13_lv_nmos ad=0.5p pd=2u as=0.5p ps=2u w=1u l=0.13u pre_layout=0
X4 A G B NW sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.4u pre_layout=0
Cw0 A VSS 1.5e-15
X5 A VSS cap_cmim l=10u w=10u
.ends sw
