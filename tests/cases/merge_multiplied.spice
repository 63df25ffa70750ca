* fingers that already carry m cannot be merged into one m
.subckt multiplied d g s vss
X0 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=2 pre_layout=0
X1 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u m=2 pre_layout=0
.ends multiplied
