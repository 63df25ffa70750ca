.subckt unknown a b
Cw0 a b 1f
D1 a b dantenna a=1p p=4u
.ends unknown
