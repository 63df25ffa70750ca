.subckt kosvel_pair outp outn gp gn src vss
* gm 13 mS at 1.16 mA per side in ss at 85 C, with 28 fingers of 4 um for the interdigitated layout
XM1 outp gp src vss sg13_lv_nmos w=112u l=0.13u ng=28
XM2 outn gn src vss sg13_lv_nmos w=112u l=0.13u ng=28
.ends kosvel_pair
