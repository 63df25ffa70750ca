* Kosvel lumped coil and load models

* TANK COIL
* 2.5 nH differential with Q 10 at 2.44 GHz and 27 C (3.83 ohm in series).
* The two halves couple with k = 0.6, so each half is 2.5n / (2 (1 + k)).
* The series resistance follows the metal (tc1 = 3.9e-3 /K).
* tank_k is global so that a bench can sweep the coupling.
.param tank_k=0.6
.subckt kosvel_tank_coil a b ct
.param k={tank_k} ldiff=2.5n rdiff=3.83
L1 a ma {ldiff/(2*(1+k))}
L2 ct mb {ldiff/(2*(1+k))}
K12 L1 L2 {k}
R1 ma ct {rdiff/2} tc1=3.9e-3
R2 mb b {rdiff/2} tc1=3.9e-3
C1 a b 40f
.ends kosvel_tank_coil

* GATE COIL
* Q 8 at 2.44 GHz and 27 C, same metal coefficient.
* Sized to resonate the biased pair gate near 3.4 GHz.
.subckt kosvel_gate_coil a b
.param lg=17n
L1 a m {lg}
R1 m b {2*3.14159265*2.44e9*lg/8} tc1=3.9e-3
C1 a b 8f
.ends kosvel_gate_coil

* DIVIDER INPUT
* CML clock pair of the divider that follows the macro, as its load.
.subckt kosvel_divider_input vdd vss inp inn
XM1 outn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2 outp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4
XR1 vdd outn vss rppd w=1u l=4u
XR2 vdd outp vss rppd w=1u l=4u
XR3 tail vss vss rppd w=1u l=2u
XW1 inp vss cparasitic c=15f
XW2 inn vss cparasitic c=15f
.ends kosvel_divider_input
