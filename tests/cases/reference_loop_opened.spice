.subckt kosvel_bias vdd vss iref en itail ibuf idet icmp
XPA oa ns ot vdd sg13_lv_pmos w=10u l=2u ng=2
XPB ob f_loop ot vdd sg13_lv_pmos w=10u l=2u ng=2
XPF f a vdd vdd sg13_lv_pmos w=16u l=4u ng=2
XR2P f r2 vss rppd w=1u l=12.5u

* LOOP OPENING
Lopen f_loop f 1g
Copen f_loop inject 1
Vinject inject 0 dc 0 ac 1
.ends kosvel_bias
