* fingers that share drain and source but must stay apart, and shorted dummies that merge
.subckt apart d s g1 g2 vdd vss
X0 d g1 s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 d g1 s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 d g2 s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 d g2 s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 d g1 s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X5 d g1 s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X6 d g1 s vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X7 d g1 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X8 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.62p ps=4.98u w=1u l=0.13u pre_layout=0
X9 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.62p ps=4.98u w=1u l=0.13u pre_layout=0
.ends apart
