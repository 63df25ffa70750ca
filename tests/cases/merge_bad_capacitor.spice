.subckt bad_capacitor a b
Cw0 a b 1.5x
.ends bad_capacitor
