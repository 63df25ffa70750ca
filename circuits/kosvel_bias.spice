.subckt kosvel_bias vdd vss iref en itail ibuf idet icmp

* REFERENCE
* iref of 25 uA flows in from outside
XN0 iref iref vss vss sg13_lv_nmos w=4u l=1u ng=2
XENB enb en vdd vss sg13g2_inv_1

* PMOS SIDE
* 50 uA through the diode so each PMOS finger pair carries 25 uA
XN1 pd iref vss vss sg13_lv_nmos w=8u l=1u ng=4
XP0 pd pd vdd vdd sg13_lv_pmos w=8u l=1u ng=4

* TAIL REFERENCE
* 82.5 uA into the core's diode; always on, so the tail gate line is ready when en rises
XP1 itail pd vdd vdd sg13_lv_pmos w=13.2u l=1u ng=4

* BUFFER REFERENCE
* 50 uA into the buffer's diode, switched by en
XP2 ibufs pd vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XP3 ibuf enb ibufs vdd sg13_lv_pmos w=2u l=0.13u ng=1

* DETECTOR AND COMPARATOR SINKS
* 10 uA each, switched by en
XN2 idets iref vss vss sg13_lv_nmos w=1.6u l=1u ng=1
XN3 idet en idets vss sg13_lv_nmos w=1u l=0.13u ng=1
XN4 icmps iref vss vss sg13_lv_nmos w=1.6u l=1u ng=1
XN5 icmp en icmps vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends kosvel_bias
