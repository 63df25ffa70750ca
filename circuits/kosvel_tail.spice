.subckt kosvel_tail vdd vss src itail en tail2 tail1 tail0

* REFERENCE
* 100 uA from the bias into half a unit
XM0 itail itail s0 vss sg13_lv_nmos w=12u l=1.5u ng=1
* Copies of the two leg switches at half the width that half a unit takes. Their
* larger drop falls as vdd rises, which takes out the legs' own rise of about 3%
* from 1.08 to 1.32 V (a leg's drain follows the pair's source, the diode's does not).
XS0 s0 vdd r0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XR0 r0 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* LEGS
* One unit is 0.2 mA at 27 C at 24 um / 1.5 um: seven fixed units, then 1, 2 and 4 for
* the trim, so one code step is at most 8/7 in current. W/L = 16 keeps the legs out of
* triode at ss, 1.08 V and 85 C; a longer L gains little output resistance (3.5% over
* the supply at 2 um, 3.1% at 3 um) and would not fit the row. Each leg has a code switch over an
* enable switch under its mirror device, so the gate line and the diode stay biased
* while en is low and the legs start at once. Parallel units of a leg are one device here.
XMF src itail cf vss sg13_lv_nmos w=168u l=1.5u ng=14
XSF cf vdd ef vss sg13_lv_nmos w=56u l=0.13u ng=28
XEF ef en vss vss sg13_lv_nmos w=56u l=0.13u ng=28
XMT0 src itail ct0 vss sg13_lv_nmos w=24u l=1.5u ng=2
XST0 ct0 tail0 et0 vss sg13_lv_nmos w=8u l=0.13u ng=4
XET0 et0 en vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMT1 src itail ct1 vss sg13_lv_nmos w=48u l=1.5u ng=4
XST1 ct1 tail1 et1 vss sg13_lv_nmos w=16u l=0.13u ng=8
XET1 et1 en vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMT2 src itail ct2 vss sg13_lv_nmos w=96u l=1.5u ng=8
XST2 ct2 tail2 et2 vss sg13_lv_nmos w=32u l=0.13u ng=16
XET2 et2 en vss vss sg13_lv_nmos w=32u l=0.13u ng=16
.ends kosvel_tail
