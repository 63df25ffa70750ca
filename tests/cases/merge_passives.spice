* bank units, bias resistors and wiring capacitance, some of it in parallel
.subckt passives outp outn a0 b0 bitb0 vss
X0 outp a0 cap_cmim l=6u w=6u
X1 outp a0 cap_cmim l=6u w=6u
X2 outn b0 cap_cmim l=6u w=6u
X3 a0 bitb0 vss rhigh l=40u w=0.5u b=0
X4 b0 bitb0 vss rhigh l=40u w=0.5u b=0
Cw0 outp a0 1.25e-15
Cw1 a0 outp 0.75f
Cw2 outp outn 2.5e-16
Cw3 outn b0 3e-18
Cw4 outp a0 500a
Cw5 a0 vss 1.125f
Rfloat0 bitb0 0 1e15
.ends passives
