* Kosvel lumped coil and load models

* The coils are octagonal TopMetal2 spirals of the kit's inductor2 and inductor3
* cells, placed beside the core. Each spiral is a pi model: the inductance with a
* series resistance, a capacitance between turns, and at each end half of the
* spiral's oxide capacitance to the substrate through the substrate's own
* resistance and capacitance. The series resistance is set so that the spiral's
* Q at 2.44 GHz and 27 C is the specification's, substrate loss included. The
* leads from the core's ports to the spiral add their inductance and resistance
* to the series arms, while their capacitance is the wire load of kosvel_oscillator.
*
* Sources of the figures:
* - inductance: modified Wheeler formula for an octagon, 2.25 u0 n^2 davg / (1 + 3.55 rho)
* - oxide capacitance: TopMetal2 to substrate 3.3 aF/um2 and 32 aF/um of edge, from
*   the kit's Magic extraction rules, over the metal area and the outer and inner edges
* - between turns: sidewall and fringe of the 3 um TopMetal2 (er 4.1) across each gap,
*   weighted by the turn-to-turn voltage (1/n^2), plus each underpass under the turns
*   at the kit's TopMetal2 to TopMetal1 area capacitance of 13 aF/um2
* - substrate: 50 ohm cm from the kit's process specification, spreading resistance
*   rho / (2 dout) for the whole spiral, twice that at each end; the silicon's own
*   capacitance follows from rho eps_si = 52.7 ps
* - leads: TopMetal2 at 0.011 ohm/sq, 1.2 times that at 2.44 GHz for the skin effect,
*   and 0.04 nH per 100 um of differential lead (0.02 nH per line)
* - every series resistance follows the metal (tc1 = 3.9e-3 /K)

* TANK COIL
* inductor3: 3 turns, w 10 um, s 2 um, din 135 um, dout 203 um, 2.51 nH.
* 1680 um of 10 um track: 91 fF of oxide capacitance, 46 fF at each end.
* Between turns 10 fF of sidewall and 3 fF of underpass: 13 fF.
* Substrate 2.46 kohm and 21 fF at each end.
* 3.66 ohm in series gives Q 10.0 at 2.44 GHz, measured across a and b with ct grounded.
* The two halves couple with k = 0.6, so each half is 2.5n / (2 (1 + k)).
* tank_k is global so that a bench can sweep the coupling.
* A lead adds its own inductance to its half without coupling, so the half's
* inductance grows and k shrinks to keep the mutual inductance. The shunt elements
* sit at the ports, because a separate node between the 16 pH leads and the
* capacitance between turns rings near 250 GHz and slows every transient.
.param tank_k=0.6
.subckt kosvel_tank_spiral a b ct sub
.param k={tank_k} ldiff=2.5n rdiff=3.66 llead=0 rlead=0
.param lhalf={ldiff/(2*(1+k))}
L1 a ma {lhalf+llead}
L2 ct mb {lhalf+llead}
K12 L1 L2 {k*lhalf/(lhalf+llead)}
R1 ma ct {rdiff/2+rlead} tc1=3.9e-3
R2 mb b {rdiff/2+rlead} tc1=3.9e-3
CT a b 13f
COA a sa 45.7f
RSA sa sub 2.46k
CSA sa sub 21.4f
COB b sb 45.7f
RSB sb sub 2.46k
CSB sb sub 21.4f
.ends kosvel_tank_spiral

* 80 um leads of 20 um to the drains and to the supply tap
.subckt kosvel_tank_coil a b ct sub
LLC ct lc 16p
RLC lc xc 0.053 tc1=3.9e-3
XS a b xc sub kosvel_tank_spiral llead=16p rlead=0.053
.ends kosvel_tank_coil

* GATE COIL
* inductor2: 8 turns, w 4 um, s 2 um, din 87 um, dout 179 um, 10.8 nH.
* 3525 um of 4 um track: 75 fF of oxide capacitance, 37 fF at each end.
* Between turns 4 fF of sidewall and 1.5 fF of underpass: 5.4 fF.
* Substrate 2.79 kohm and 19 fF at each end.
* 15.8 ohm in series gives Q 8.0 at 2.44 GHz, measured at a with b grounded.
* The leads at both ends add to the series arm.
.subckt kosvel_gate_spiral a b sub
.param lg=10.8n rg=15.8 llead=0 rlead=0
L1 a m {lg+2*llead}
R1 m b {rg+2*rlead} tc1=3.9e-3
CT a b 5.4f
COA a sa 37.4f
RSA sa sub 2.79k
CSA sa sub 18.9f
COB b sb 37.4f
RSB sb sub 2.79k
CSB sb sub 18.9f
.ends kosvel_gate_spiral

* 80 um leads of 10 um at both ends
.subckt kosvel_gate_coil a b sub
XS a b sub kosvel_gate_spiral llead=16p rlead=0.106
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
