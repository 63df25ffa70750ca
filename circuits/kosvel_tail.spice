.subckt kosvel_tail vdd vss src itail en tail2 tail1 tail0

* REFERENCE
* 82.5 uA from the bias; VGS close to the legs' VDS
XM0 itail itail s0 vss sg13_lv_nmos w=4u l=1u ng=1
* always-on copies of the two leg switches, so the diode sees the same source drop
XS0 s0 vdd r0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XR0 r0 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* LEGS
* One unit is 0.33 mA at 16 um, four times the diode: four fixed units, then 1, 2 and 4 for the trim.
* Each leg has a code switch over an enable switch under its mirror device, so the gate line
* and the diode stay biased while en is low and the legs start at once. Parallel units of a leg
* are one device here; 8 um of switch per unit drops about 6 mV with the full supply on its gate.
XMF src itail cf vss sg13_lv_nmos w=64u l=1u ng=16
XSF cf vdd ef vss sg13_lv_nmos w=32u l=0.13u ng=16
XEF ef en vss vss sg13_lv_nmos w=32u l=0.13u ng=16
XMT0 src itail ct0 vss sg13_lv_nmos w=16u l=1u ng=4
XST0 ct0 tail0 et0 vss sg13_lv_nmos w=8u l=0.13u ng=4
XET0 et0 en vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMT1 src itail ct1 vss sg13_lv_nmos w=32u l=1u ng=8
XST1 ct1 tail1 et1 vss sg13_lv_nmos w=16u l=0.13u ng=8
XET1 et1 en vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMT2 src itail ct2 vss sg13_lv_nmos w=64u l=1u ng=16
XST2 ct2 tail2 et2 vss sg13_lv_nmos w=32u l=0.13u ng=16
XET2 et2 en vss vss sg13_lv_nmos w=32u l=0.13u ng=16
.ends kosvel_tail
