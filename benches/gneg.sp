Kosvel start-up margin: pair conductance against tank loss, all bank capacitors on

.include circuits/kosvel_oscillator.spice
.include circuits/kosvel.spice

* Two copies of the macro share the supply. In copy b the core's tail
* reference line is tied to vss, so its pair is off while bias, buffer and
* detector run as in copy a. Each tank is driven by 1 A of AC current, so its
* differential voltage is 1/Y.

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

* COPY A, TAIL CODE 4
XA vdd 0 irefa vthr en bit bit bit bit bit bit low low pa na lopa lona flaga itaila kosvel_inner
XLA vdd 0 lopa lona kosvel_divider_input
Iaca na pa dc 0 ac 1

* COPY B, TAIL REFERENCE OFF
XB vdd 0 irefb vthr en bit bit bit bit bit bit low low pb nb lopb lonb flagb 0 kosvel_inner
XLB vdd 0 lopb lonb kosvel_divider_input
Iacb nb pb dc 0 ac 1

* MEASUREMENT
* shared with the drawn core's own bench
.include benches/margin.control
.end
