* kite_lna, extracted by Magic: a small case in the sign-off's spelling of a flat channel
.subckt kite_lna inp inn out blank vdd vss
X0 vdd vbp xota_cs vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=2u
X1 xota_n1 xp xota_cs xota_cs sg13_lv_pmos ad=2p pd=10u as=2p ps=10u w=10u l=2u
X2 xota_cs xp xota_n1 xota_cs sg13_lv_pmos ad=2p pd=10u as=2p ps=10u w=10u l=2u
X3 vdd vbp out vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=2u
X4 out xota_n1 vss vss sg13_lv_nmos ad=5p pd=20u as=5p ps=20u w=10u l=20u
X5 xp xfb_vsg vss xp sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=40u
X6 xfb_xdc_vtrim xfb_vshn vss xfb_xdc_vtrim sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4.5u l=2u
X7 xfb_vsg por vsh vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=1u
X8 xfb_vshn xfb_xservo_xtrim_in_1 vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=1u
X9 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=1u
X10 xn out cap_cmim l=20u w=20u
X11 net_n10_50_20_25 vss vss rhigh l=10u w=0.5u
Cw0 out xn 2e-15
Cw1 xfb_vshn vss 3e-15
Rfloat0 net_n10_50_20_25 0 1e15
.ends kite_lna
