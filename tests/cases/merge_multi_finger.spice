* fingers that are already multi-finger devices cannot be merged into one m
.subckt multi_finger d g s vss
X0 d g s vss sg13_lv_nmos ad=0.76p pd=4.76u as=0.38p ps=2.38u w=4u l=0.13u ng=2 pre_layout=0
X1 d g s vss sg13_lv_nmos ad=0.76p pd=4.76u as=0.38p ps=2.38u w=4u l=0.13u ng=2 pre_layout=0
.ends multi_finger
