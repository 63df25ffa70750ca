* two fingers on the same nets whose widths differ, so they cannot share one m
.subckt widths d g s vss
X0 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 d g s vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
.ends widths
