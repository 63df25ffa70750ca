.subckt demo_inner vdd vss out

* LOADS
XA vdd_alpha vss demo_load r=1k
XB out vss vdd_beta demo_pair ; supply on the third pin
XC out vss demo_load r=4k
R1 out vss 8k

* SUPPLY PROBES
Vprobe_alpha vdd_alpha vdd 0
Vprobe_beta vdd_beta vdd 0
.ends demo_inner
