* elements with no subcircuit around them
X0 d g s vss sg13_lv_nmos w=2u l=0.13u
Cw0 d g 1f
