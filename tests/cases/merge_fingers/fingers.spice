* two fingers of one unit, a two-segment stack and a dummy
.subckt cell d g k vss
X0 d g vss vss sg13_hv_nmos ad=2p pd=10u as=3p ps=12u w=12u l=0.6u pre_layout=0
X1 vss g d vss sg13_hv_nmos ad=5p pd=14u as=1p ps=8u w=12u l=0.6u pre_layout=0
X2 k g k_1 vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=5.6u l=0.6u pre_layout=0
X3 k_1 g vss vss sg13_hv_nmos ad=1p pd=6u as=2p ps=12u w=5.6u l=0.6u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=12u l=0.6u pre_layout=0
Cw0 d g 1.5e-15
.ends cell
