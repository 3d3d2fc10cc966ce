* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=2u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=1u l=2u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=1u l=2u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=2u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=4u pre_layout=0
X5 vdd g a vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=2u pre_layout=0
X6 a vss cap_cmim l=20u w=20u
Cw0 a b 1.5e-16
Cw1 g vss 2.5e-16
.ends cell
