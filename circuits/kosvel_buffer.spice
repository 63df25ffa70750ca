.subckt kosvel_buffer vdd vss outp outn ibuf lo_p lo_n

* BIAS
XN0 ibuf ibuf vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* FOLLOWERS
* 0.4 mA per side gives 10 mS against about 35 fF of divider input
XM1 vdd outp lo_p vss sg13_lv_nmos w=12u l=0.13u ng=4
XM2 vdd outn lo_n vss sg13_lv_nmos w=12u l=0.13u ng=4
* sinks at 8 times the diode
XN1 lo_p ibuf vss vss sg13_lv_nmos w=16u l=0.5u ng=8
XN2 lo_n ibuf vss vss sg13_lv_nmos w=16u l=0.5u ng=8
.ends kosvel_buffer
