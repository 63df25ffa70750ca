Kosvel start-up margin: pair conductance against tank loss, all bank capacitors on

.include circuits/kosvel_core.spice
.include circuits/kosvel_oscillator.spice

* Two copies of the oscillator share the supply. In copy b the tail reference
* alone is off (core itail on vss), while bias, buffer and detector run as in a.
* Each tank is driven by 1 A of AC current, so its differential voltage is 1/Y.

* SUPPLY AND REFERENCES
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Irefa vdd irefa 25u
Rrefa vdd irefa 1meg
Crefa vdd irefa 0.2p
Irefb vdd irefb 25u
Rrefb vdd irefb 1meg
Crefb vdd irefb 0.2p
Vthr thr 0 0.127
Rthr thr vthr 10k
Ven enx 0 {vdd}
Xen en enx vdd 0 sg13g2_buf_1
Vbit bitx 0 {vdd}
Xbit bit bitx vdd 0 sg13g2_buf_1
Vlow lowx 0 0
Xlow low lowx vdd 0 sg13g2_buf_1
XDEC vdd 0 cap_cmim w=81u l=81u

* COPY A, TAIL CODE 4
Vcta vdd cta 0
XOA cta 0 pa na itaila en bit bit bit bit bit bit low low kosvel_oscillator
XBA vdd 0 irefa en itaila ibufa ideta icmpa kosvel_bias
XFA vdd 0 pa na ibufa lopa lona kosvel_buffer
XDA vdd 0 en pa na vthr ideta pka repa kosvel_detector
XMA vdd 0 pka repa icmpa flaga kosvel_comparator
XLA vdd 0 lopa lona kosvel_divider_input
Iaca na pa dc 0 ac 1

* COPY B, TAIL REFERENCE OFF
Vctb vdd ctb 0
XOB ctb 0 pb nb 0 en bit bit bit bit bit bit low low kosvel_oscillator
XBB vdd 0 irefb en 0 ibufb idetb icmpb kosvel_bias
XFB vdd 0 pb nb ibufb lopb lonb kosvel_buffer
XDB vdd 0 en pb nb vthr idetb pkb repb kosvel_detector
XMB vdd 0 pkb repb icmpb flagb kosvel_comparator
XLB vdd 0 lopb lonb kosvel_divider_input
Iacb nb pb dc 0 ac 1

.control
op
let drain_v = v(pa)
let pair_ma = 1000*i(Vcta)
let pair_off_ma = 1000*i(Vctb)
echo "drain_v = $&drain_v"
echo "pair_ma = $&pair_ma"
echo "pair_off_ma = $&pair_off_ma"

ac lin 1201 1.8e9 3.0e9
let ya = 1/(v(pa)-v(na))
let yb = 1/(v(pb)-v(nb))
let ba = imag(ya)
let ga = real(ya)
let gb = real(yb)

* gate-coil loss as conductance at the tank, from the power in each coil's resistance
let vda = v(pa)-v(na)
let vdb = v(pb)-v(nb)
let pgca = real((v(xoa.xlgp.m)-v(xoa.gp))*conj(l.xoa.xlgp.l1#branch)) + real((v(xoa.xlgn.m)-v(xoa.gn))*conj(l.xoa.xlgn.l1#branch))
let pgcb = real((v(xob.xlgp.m)-v(xob.gp))*conj(l.xob.xlgp.l1#branch)) + real((v(xob.xlgn.m)-v(xob.gn))*conj(l.xob.xlgn.l1#branch))
let gca = pgca/(abs(vda)^2)
let gcb = pgcb/(abs(vdb)^2)

meas ac f_on when ba=0 cross=1
meas ac g_on find ga at=f_on
meas ac g_off find gb at=f_on
meas ac gc_on find gca at=f_on
meas ac gc_off find gcb at=f_on

let loss = g_off - gc_off + gc_on
let gpair = loss - g_on
let margin = gpair/loss
let f_on_ghz = f_on/1e9
let loss_ms = 1000*loss
let gpair_ms = 1000*gpair
echo "f_on_ghz = $&f_on_ghz"
echo "loss_ms = $&loss_ms"
echo "gpair_ms = $&gpair_ms"
echo "margin = $&margin"
.endc
.end
