.subckt demo vdd vss out
XIN vdd vss out demo_inner
.ends demo

.subckt demo_inner vdd vss out

* LOADS
XA vdd vss demo_load r=1k
XB out vss
+ vdd demo_pair ; supply on the third pin
XC out vss demo_load r=4k
R1 out vss 8k
.ends demo_inner

.subckt demo_load a b r=1k
R1 a b {r}
.ends demo_load

.subckt demo_pair a b c
R1 c b 2k
R2 a b 1k
.ends demo_pair
