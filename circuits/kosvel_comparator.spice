.subckt kosvel_comparator vdd vss pk rep icmp flag

* BIAS
XMb1 icmp icmp vdd vdd sg13_lv_pmos w=32u l=2u ng=4 ; half of the 10 uA sink, low overdrive for tail headroom
XMb2 icmp icmp vdd vdd sg13_lv_pmos w=32u l=2u ng=4 ; second half of the diode

* PREAMPLIFIER
* The hold nodes sit near 0.46 V at slow_cold, too low for an NMOS pair
* and its tail. A PMOS pair is used, and its sources still leave about
* 0.15 V for the tail there.
XMt1 tail icmp vdd vdd sg13_lv_pmos w=32u l=2u ng=4 ; 5 uA, same unit as the diode
XMt2 tail icmp vdd vdd sg13_lv_pmos w=32u l=2u ng=4 ; 5 uA, same unit as the diode
* The pair wells are tied to vdd, not to the tail. A tail well floats while
* the bias is off and was pulled below ground when pk is released at enable.
XM1 cr rep tail vdd sg13_lv_pmos w=64u l=1u ng=8 ; 0.4 mV sigma pair, wide for low gate drive at slow_cold
XM2 cp pk tail vdd sg13_lv_pmos w=64u l=1u ng=8 ; as XM1
XR1 cr vss vss rppd w=0.5u l=96u ; 50 kohm, 0.3 V output level and a gain near 4.5
XR2 cp vss vss rppd w=0.5u l=96u ; as XR1, matches to 0.3%

* SECOND STAGE
XMt3 tail2 icmp vdd vdd sg13_lv_pmos w=32u l=2u ng=4 ; 5 uA, same unit as the diode
XMt4 tail2 icmp vdd vdd sg13_lv_pmos w=32u l=2u ng=4 ; 5 uA, same unit as the diode
XM8 b cp tail2 tail2 sg13_lv_pmos w=4u l=1u ng=1 ; small to keep the preamplifier fast, offset divided by its gain
XM9 o2 cr tail2 tail2 sg13_lv_pmos w=4u l=1u ng=1 ; as XM8
XM10 b b vss vss sg13_lv_nmos w=4u l=2u ng=1 ; mirror load, 5 uA, 8 um2 because its offset reaches the input divided by the preamplifier gain only
XM11 o2 b vss vss sg13_lv_nmos w=4u l=2u ng=1 ; as XM10

* OUTPUT STAGE
XMt5 o3 icmp vdd vdd sg13_lv_pmos w=32u l=2u ng=4 ; 5 uA pull-up
XM12 o3 o2 x vss sg13_lv_nmos w=1u l=0.3u ng=1 ; small, so o2 sees little Miller load
XMx x ok vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; opens while the bias is off
Xinv flag o3 vdd vss sg13g2_inv_1

* BIAS-OFF DEFAULT
* Without bias every stage floats, so o3 is held high and flag low until
* the sink on icmp is switched on.
XMok ok icmp vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ; 2.5 uA when biased, overrides XMokd
XMokd ok vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ; weak pull-down, below 1 uA
XMk o3 ok vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; keeper, off once ok is high

.ends kosvel_comparator
