Kosvel detector and comparator offset at the hold nodes

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* ENABLE
Ven enraw 0 {vdd}
Xbuf en enraw vddb 0 sg13g2_buf_1
Xinv enb en vddb 0 sg13g2_inv_1

* BIAS SINKS
* the same sinks as the detector bench
Iref vddb nref 10u
Rref vddb nref 1Meg
XMref nref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1
XMoff nref enb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMdet idet nref 0 0 sg13_lv_nmos w=4u l=1u ng=1
XMcmp icmp nref 0 0 sg13_lv_nmos w=4u l=1u ng=1

* THRESHOLD
Vref vref 0 0.1
Rdac vref vthr 10k

* TANK AT REST
Voutp outp 0 {vdd}
Voutn outn 0 {vdd}

* DEVICES UNDER TEST
Xdet vdd 0 en outp outn vthr idet pk rep kosvel_detector
Xcmp vdd 0 pk rep icmp flag kosvel_comparator
Cflag flag 0 2f

.control
set num_threads=1

* With the tank at rest pk sits at vthr plus the followers' VGS. The flag
* falls where pk meets rep plus the comparator's own offset, so the spread
* of that vthr over the samples is the whole offset at the hold nodes.
dc Vref -0.2 0.3 0.2m
let vhalf = 0.5*v(vdd)[0]
set vhalf = "$&vhalf"
meas dc flip_vthr find v(vthr) when v(flag)=$vhalf fall=1
meas dc flip_pk find v(pk) when v(flag)=$vhalf fall=1
meas dc flip_rep find v(rep) when v(flag)=$vhalf fall=1
let flip_mv = 1e3*flip_vthr
set flip_vthr_mv = "$&flip_mv"
set pk_at_flip = "$&flip_pk"
set rep_at_flip = "$&flip_rep"

* follower gain from vthr to pk, 20 mV either side of the flip
let below = flip_vthr - 0.02
let above = flip_vthr + 0.02
meas dc pk_below find v(pk) at=$&below
meas dc pk_above find v(pk) at=$&above
let hold_gain = (pk_above - pk_below)/0.04
set hold_gain = "$&hold_gain"

echo "flip_vthr_mv = $flip_vthr_mv"
echo "pk_at_flip = $pk_at_flip"
echo "rep_at_flip = $rep_at_flip"
echo "hold_gain = $hold_gain"
.endc

.end
