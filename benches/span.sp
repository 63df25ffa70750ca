Kosvel tuning span: frequency with every bank capacitor on and off, and the largest bank step, tail code 4

.include circuits/kosvel_oscillator.spice
.include circuits/kosvel.spice
.param bank=0 vthr=0.128
.include benches/fixture.spice

* FIXED CODES
* tail code 4, enable high, clock idle
Ven enx 0 {vdd}
Vck clkx 0 0
Vt2 tail2x 0 {vdd}
Vt1 tail1x 0 0
Vt0 tail0x 0 0

* 0.2 V differential kick, and 1 A of AC current for the small-signal steps
Iac outn outp dc 0 ac 1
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
    set f_off = $&f_ghz
  else
    echo "f_all_on_ghz = $&f_ghz"
    set f_on = $&f_ghz
  end
end

* BANK STEPS
* The small-signal resonance of every code is found where the drain admittance
* turns from inductive to capacitive. It reads 4 to 6% under the oscillation,
* because the pair's small-signal capacitance is larger, so each code is mapped
* onto the two transient ends as 1/f^2 = alpha/fs^2 - k, linear in the tank's
* capacitance.
foreach code 0 31
  alterparam bank=$code
  reset
  ac lin 1201 1.8e9 3.0e9
  let yd = imag(1/(v(outp)-v(outn)))
  meas ac f_small when yd=0 cross=1
  if $code = 0
    set fs_off = $&f_small
  else
    set fs_on = $&f_small
  end
end
let alpha = (1/$f_off^2 - 1/$f_on^2)/(1e18/$fs_off^2 - 1e18/$fs_on^2)
let k = alpha*1e18/$fs_off^2 - 1/$f_off^2
set alpha = $&alpha
set k = $&k

set f_prev = 0
set step_max = 0
set step_code = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam bank=$code
  reset
  ac lin 1201 1.8e9 3.0e9
  let yd = imag(1/(v(outp)-v(outn)))
  meas ac f_small when yd=0 cross=1
  let f_map = 1/sqrt($alpha*1e18/f_small^2 - $k)
  if $code > 0
    let step = 1000*($f_prev - f_map)
    if step > $step_max
      set step_max = $&step
      set step_code = $code
    end
  end
  set f_prev = $&f_map
end
echo "step_max_mhz = $step_max"
echo "step_max_code = $step_code"
.endc
.end
