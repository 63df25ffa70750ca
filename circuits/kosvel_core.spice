.subckt kosvel_core vdd vss outp outn gp gn itail en bank4 bank3 bank2 bank1 bank0 tail2 tail1 tail0
XP outp outn gp gn src vss kosvel_pair
XT vdd vss src itail en tail2 tail1 tail0 kosvel_tail
XB vdd vss outp outn bank4 bank3 bank2 bank1 bank0 kosvel_bank
.ends kosvel_core
