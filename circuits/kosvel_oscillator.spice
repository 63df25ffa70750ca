.subckt kosvel_oscillator vdd vss outp outn itail en bank4 bank3 bank2 bank1 bank0 tail2 tail1 tail0
XCORE vdd vss outp outn gp gn itail en bank4 bank3 bank2 bank1 bank0 tail2 tail1 tail0 kosvel_core

* COILS
* Each gate coil comes from the opposite drain, so the pair is cross-coupled through it.
XLT outp outn vdd vss kosvel_tank_coil
XLGP outn gp vss kosvel_gate_coil
XLGN outp gn vss kosvel_gate_coil

* WIRE LOADS
* estimates for the routing from the drawn core to the coils, the coil leads included
XWP outp vss cparasitic c=20f
XWN outn vss cparasitic c=20f
XWGP gp vss cparasitic c=8f
XWGN gn vss cparasitic c=8f
.ends kosvel_oscillator
