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
Vthr thr 0 0.128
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

* HEADROOM PROBE
* One tail unit and its two switches, as in every leg, on copy A's gate line
* with its drain held at copy A's pair source, so that the model reports a
* leg's saturation voltage whichever core netlist the bench runs.
Ehold hsrc 0 xa.xosc.xcore.src 0 1
XHM hsrc itaila hc 0 sg13_lv_nmos w=24u l=1.5u ng=2
XHS hc vdd he 0 sg13_lv_nmos w=8u l=0.13u ng=4
XHE he en 0 0 sg13_lv_nmos w=8u l=0.13u ng=4

* MEASUREMENT
* shared with the drawn core's own bench
.include benches/margin.control

.control
* HEADROOM AT TAIL CODES 4 AND 7
op
let supply = v(vdd)
foreach code 4 7
  if $code = 7
    alter vlow dc=$&supply
    op
  end
  let src_v = v(xa.xosc.xcore.src)
  let leg_vds = @n.xhm.nsg13_lv_nmos[vds]
  let leg_vdsat = @n.xhm.nsg13_lv_nmos[vdss]
  let leg_headroom = leg_vds - leg_vdsat
  let tail_ma = 1000*@r.xa.xosc.xlt.rlc[i]
  echo "src_v_code$code = $&src_v"
  echo "leg_vds_code$code = $&leg_vds"
  echo "leg_vdsat_code$code = $&leg_vdsat"
  echo "leg_headroom_code$code = $&leg_headroom"
  echo "pair_ma_code$code = $&tail_ma"
end
.endc
.end
