* four fingers of one device, written as Magic writes them, with some free form mixed in
.subckt known d g s vss
X0 d g s vss sg13_lv_nmos ad=0.5p pd=2.5u as=0.5p ps=2.5u w=2u l=0.13u pre_layout=0
X1 d g s vss sg13_lv_nmos
+ ad=0.5p pd=2.5u as=0.5p ps=2.5u
+ w=2u l=0.13u pre_layout=0
* parameters in another order and with other suffixes
X2 d g s vss sg13_lv_nmos l=130n w=2000n pre_layout=0 ps=0.0025m pd=2.5u as=500f ad=0.5p
X3 d g s vss sg13_lv_nmos ad = 0.5p pd=2.5u as=0.5p ps=2.5u w=2u l=0.13u pre_layout=0 ; a trailing comment
Cw0 d g 1.5e-16
Cw1 d vss 0.25f
Rfloat0 g 0 1meg
.ends known
