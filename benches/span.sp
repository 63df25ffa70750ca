Kosvel tuning span: frequency with every bank capacitor on and off, tail code 4

.include circuits/kosvel_oscillator.spice
.include circuits/kosvel.spice
.param bank=0 vthr=0.127
.include benches/fixture.spice

* FIXED CODES
* tail code 4, enable high, clock idle
Ven enx 0 {vdd}
Vck clkx 0 0
Vt2 tail2x 0 {vdd}
Vt1 tail1x 0 0
Vt0 tail0x 0 0

* 0.2 V differential kick
.ic v(outp)={vdd+0.1} v(outn)={vdd-0.1}

* A netlist line, because reset in the loop below drops options set in control.
.options method=trap reltol=1e-4

.control
save v(outp) v(outn)
foreach code 0 31
  alterparam bank=$code
  reset
  tran 2p 40n 0 2p
  let vd = v(outp)-v(outn)
  meas tran t1 when vd=0 rise=40
  meas tran t2 when vd=0 rise=80
  let f_ghz = 40/(t2-t1)/1e9
  if $code = 0
    echo "f_all_off_ghz = $&f_ghz"
  else
    echo "f_all_on_ghz = $&f_ghz"
  end
end
.endc
.end
