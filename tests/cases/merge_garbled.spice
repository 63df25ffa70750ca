.subckt garbled d g s vss
X0 d g s vss sg13_lv_nmos w=2.0.1u l=0.13u
.ends garbled
