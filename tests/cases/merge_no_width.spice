.subckt no_width d g s vss
X0 d g s vss sg13_lv_nmos w=2u l=0.13u
X1 d g s vss sg13_lv_nmos l=0.13u ad=0.38p
.ends no_width
