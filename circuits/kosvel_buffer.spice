.subckt kosvel_buffer vdd vss outp outn ibuf lo_p lo_n

* BIAS
XN0 ibuf ibuf vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* FOLLOWERS
* 0.4 mA per side gives 10 mS against about 35 fF of divider input
XM1 vdd outp sp vss sg13_lv_nmos w=12u l=0.13u ng=4
XM2 vdd outn sn vss sg13_lv_nmos w=12u l=0.13u ng=4
* sinks at 8 times the diode
XN1 sp ibuf vss vss sg13_lv_nmos w=16u l=0.5u ng=8
XN2 sn ibuf vss vss sg13_lv_nmos w=16u l=0.5u ng=8

* COUPLING
* 0.25 pF keeps 85% of the swing against about 45 fF on lo; bottom plate on the follower side
XC1 lo_p sp cap_cmim w=13u l=13u
XC2 lo_n sn cap_cmim w=13u l=13u
XWSP sp vss cparasitic c=4f  ; Metal5 bottom plate and its strap
XWSN sn vss cparasitic c=4f

* LEVEL REFERENCE
* copy of the diode, 50 uA into the PMOS mirror
XN3 ref ibuf vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* 6.25 uA a finger keeps the output in saturation with lo at 0.6 V and vdd at 1.08 V
XP0 ref ref vdd vdd sg13_lv_pmos w=16u l=1u ng=8
XP1 level ref vdd vdd sg13_lv_pmos w=28u l=1u ng=14  ; 87.5 uA
* Both sides of the divider pair at balance over a copy of its tail resistor, so
* that the level follows the divider's threshold and the rppd corner. The replica's
* drains sit at its gates and the divider's near vdd, so the divider carries 20 to
* 35% more than the replica at the same level. 87.5 uA is sized for that.
XN4 level level rs vss sg13_lv_nmos w=8u l=0.13u ng=4
XN5 level level rs vss sg13_lv_nmos w=8u l=0.13u ng=4
XR1 rs vss vss rppd w=1u l=2u

* LO BIAS
* 8.9 kohm against 0.3 pF puts the high-pass corner at 47 to 70 MHz and lets lo settle in 21 ns
XR2 lo_p level vss rppd w=1u l=34u
XR3 lo_n level vss rppd w=1u l=34u
* The followers' sources fall about 0.4 V when en rises and kick lo below
* ground through the coupling caps. These pull lo up from vdd until it is
* back near 0.1 V, which saves about 3 ns of settling, and stay off above it.
XN6 vdd ibuf lo_p vss sg13_lv_nmos w=1u l=0.5u ng=1
XN7 vdd ibuf lo_n vss sg13_lv_nmos w=1u l=0.5u ng=1
.ends kosvel_buffer
