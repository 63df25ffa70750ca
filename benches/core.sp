Kosvel drawn core start-up margin: pair conductance against tank loss, all bank capacitors on

.include circuits/kosvel_oscillator.spice
.include circuits/kosvel_buffer.spice
.include circuits/kosvel_detector.spice

* The core with its coils, loaded by the buffer, the detector and the divider
* input, each biased from the bench through a real source impedance. Copy b
* has its tail reference line tied to vss. Both copies follow gneg, so the
* shared measurement finds the same probes.
.subckt core_loaded vdd vss vthr en bit low outp outn lo_p lo_n itail
XOSC vdd vss outp outn itail en bit bit bit bit bit bit low low kosvel_oscillator
XBUF vdd vss outp outn ibuf lo_p lo_n kosvel_buffer
XDET vdd vss en outp outn vthr idet pk rep kosvel_detector
XDIV vdd vss lo_p lo_n kosvel_divider_input
Ibuf vdd ibuf 50u
Rbuf vdd ibuf 1meg
Idet idet vss 10u
Rdet idet vss 1meg
.ends core_loaded

* SUPPLY AND REFERENCES
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
XDEC0 vdd 0 cap_cmim w=57.3u l=57.3u
XDEC1 vdd 0 cap_cmim w=57.3u l=57.3u
Vthr thr 0 0.128
Rthr thr vthr 10k
Ven enx 0 {vdd}
Xen en enx vdd 0 sg13g2_buf_1
Vbit bitx 0 {vdd}
Xbit bit bitx vdd 0 sg13g2_buf_1
Vlow lowx 0 0
Xlow low lowx vdd 0 sg13g2_buf_1

* COPY A, TAIL CODE 4
* 82.5 uA into the tail's diode, as from the bias block
Ita vdd itaila 82.5u
Rta vdd itaila 1meg
Cta vdd itaila 0.2p
XA vdd 0 vthr en bit low pa na lopa lona itaila core_loaded
Iaca na pa dc 0 ac 1

* COPY B, TAIL REFERENCE OFF
XB vdd 0 vthr en bit low pb nb lopb lonb 0 core_loaded
Iacb nb pb dc 0 ac 1

* MEASUREMENT
* shared with gneg
.include benches/margin.control
.end
