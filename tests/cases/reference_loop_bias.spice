* kosvel_bias cut down to the loop's devices, with a neighbour subcircuit
.subckt kosvel_bias vdd vss iref en itail ibuf idet icmp
XPA oa ns ot vdd sg13_lv_pmos w=10u l=2u ng=2
XPB ob f ot vdd sg13_lv_pmos w=10u l=2u ng=2
XPF f a vdd vdd sg13_lv_pmos w=16u l=4u ng=2
XR2P f r2 vss rppd w=1u l=12.5u
.ends kosvel_bias

.subckt kosvel_buffer vdd vss outp outn ibuf lo_p lo_n
XN0 ibuf ibuf vss vss sg13_lv_nmos w=2u l=0.5u ng=1
.ends kosvel_buffer
