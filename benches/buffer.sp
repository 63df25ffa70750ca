Kosvel LO buffer: level, swing and settling at the divider input

.param fosc=2.44e9
.param enable_at=20n
.param ramp=10n

* SUPPLIES
* Vdd feeds the bias and the buffer, Vbench the enable driver and the reference,
* Vdiv the divider input, as in the fixture.
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}
Vdiv vddd 0 {vdd}

* REFERENCES
* The dc value holds en high for the operating point of the ac run.
Iref vddb iref 25u
Rref vddb iref 1meg
Cref vddb iref 0.2p
Ven enx 0 dc {vdd} PULSE(0 {vdd} {enable_at} 100p 100p 10u 20u)
Xen en enx vddb 0 sg13g2_buf_1

* BIAS LOADS
* the core's tail diode with its two always-on switch copies, and the
* detector and comparator sinks pulling from vdd
XMT itail itail st 0 sg13_lv_nmos w=4u l=1u ng=1
XST st vdd rt 0 sg13_lv_nmos w=2u l=0.13u ng=1
XRT rt vdd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Vdet vdd idet 0
Vcmp vdd icmp 0

* TANK DRIVE
* 0.8 Vpp differential around vdd, rising over 10 ns from en as the tank does
Benv env 0 V = {0.8/ramp} * min(max(time - enable_at, 0), ramp)
Bp sp 0 V = {vdd} + v(env)/4*sin(2*pi*fosc*time)
Bn sn 0 V = {vdd} - v(env)/4*sin(2*pi*fosc*time)
Vmp sp outp dc 0 ac 0.5
Vmn sn outn dc 0 ac 0.5 180

* LOAD PROBES
Bicos icos 0 V = i(Vmp)*cos(2*pi*fosc*time)
Bvsin vsin 0 V = (v(outp)-{vdd})*sin(2*pi*fosc*time)

* DEVICES UNDER TEST
* lo wire loads as in kosvel_inner
XBIAS vdd 0 iref en itail ibuf idet icmp kosvel_bias
XBUF vdd 0 outp outn ibuf lo_p lo_n kosvel_buffer
XWLP lo_p 0 cparasitic c=10f
XWLN lo_n 0 cparasitic c=10f
Xdiv vddd 0 lo_p lo_n kosvel_divider_input

* LO COMMON MODE
* 0.3 ns filter, 11 times down at the second harmonic
Bcm cmi 0 V = 0.5*(v(lo_p)+v(lo_n))
Rcm cmi cm 1k
Ccm cm 0 0.3p

* STEERING COPY
* a second divider input on its own supply, at the LO level with a swept difference
Vsteer vdds 0 {vdd}
Vsc sc 0 0.5
Vsd sd 0 0
Bsp ssp 0 V = v(sc) + 0.5*v(sd)
Bsn ssn 0 V = v(sc) - 0.5*v(sd)
Xsteer vdds 0 ssp ssn kosvel_divider_input

.control
set num_threads=1
save v(lo_p) v(lo_n) v(cm) v(xdiv.outp) v(xdiv.outn) v(outp) v(outn) v(icos) v(vsin) v(vddd)
save i(Vmp) i(Vdd) i(Vbench) i(Vdiv) v(xsteer.outp) v(xsteer.outn) i(Vsteer)

* EN LOW FOR 20 NS, THEN THE TANK STARTS
tran 5p 140n 0 5p
let vsupply = v(vddd)[0]
set vsupply = "$&vsupply"
meas tran idd_off avg i(Vdd) from=10n to=19n
meas tran ibench_off avg i(Vbench) from=10n to=19n
meas tran idiv_off avg i(Vdiv) from=10n to=19n
meas tran cm_final avg v(cm) from=120n to=140n
meas tran idiv avg i(Vdiv) from=120n to=140n
meas tran lo_min min v(lo_p) from=120n to=140n
let lo_diff = v(lo_p) - v(lo_n)
let div_diff = v(xdiv.outp) - v(xdiv.outn)
meas tran lo_diff_max max lo_diff from=120n to=140n
meas tran lo_diff_min min lo_diff from=120n to=140n
meas tran div_diff_max max div_diff from=120n to=140n
meas tran div_diff_min min div_diff from=120n to=140n
meas tran load_icos integ v(icos) from=120n to=139.754098n
meas tran load_vsin integ v(vsin) from=120n to=139.754098n
let cm_error = abs(v(cm) - cm_final)
meas tran cm_last when cm_error=0.01 cross=last from=20n to=140n

* en is at half swing 20.1 ns into the run
let lo_cm_v = cm_final
let lo_vpp = lo_diff_max - lo_diff_min
let lo_valley_v = lo_min
let div_tail_ua = -1e6*idiv
let div_out_vpp = div_diff_max - div_diff_min
let supply_off_ua = -1e6*(idd_off + ibench_off + idiv_off)
let divider_off_ua = -1e6*idiv_off
let lo_settle_ns = 1e9*(cm_last - 20.1n)
let load_ff = 1e15*load_icos/(2*pi*2.44e9*load_vsin)
set lo_cm_v = "$&lo_cm_v"
set lo_vpp = "$&lo_vpp"
set lo_valley_v = "$&lo_valley_v"
set div_tail_ua = "$&div_tail_ua"
set div_out_vpp = "$&div_out_vpp"
set supply_off_ua = "$&supply_off_ua"
set divider_off_ua = "$&divider_off_ua"
set lo_settle_ns = "$&lo_settle_ns"
set load_ff = "$&load_ff"

* STEERING OF THE DIVIDER PAIR AT THE LO LEVEL
alter vsc dc = $lo_cm_v
dc vsd -0.5 0.5 2m
let on_side = $vsupply - v(xsteer.outn)
let off_side = $vsupply - v(xsteer.outp)
let share = on_side/(on_side + off_side)
meas dc steer_vd when share=0.95 cross=1
meas dc balance find i(Vsteer) at=0
let steer_vpp = 2*steer_vd
let div_balance_ua = -1e6*balance
set steer_vpp = "$&steer_vpp"
set div_balance_ua = "$&div_balance_ua"

* SMALL-SIGNAL PATH WITH EN HIGH
ac dec 50 1meg 10g
let gain = mag((v(lo_p) - v(lo_n))/(v(outp) - v(outn)))
let susceptance = imag(i(Vmp)/v(outp))
meas ac band find gain at=2.44e9
meas ac low_band find gain at=400e6
let half_power = 0.7071*band
meas ac corner when gain=half_power cross=1
meas ac load_imag find susceptance at=2.44e9
let highpass_mhz = 1e-6*corner
let gain_2g44 = band
let gain_400m = low_band
let load_ac_ff = 1e15*load_imag/(2*pi*2.44e9)
set highpass_mhz = "$&highpass_mhz"
set gain_2g44 = "$&gain_2g44"
set gain_400m = "$&gain_400m"
set load_ac_ff = "$&load_ac_ff"

echo "lo_cm_v = $lo_cm_v"
echo "lo_valley_v = $lo_valley_v"
echo "lo_vpp = $lo_vpp"
echo "div_tail_ua = $div_tail_ua"
echo "div_balance_ua = $div_balance_ua"
echo "div_out_vpp = $div_out_vpp"
echo "steer_vpp = $steer_vpp"
echo "supply_off_ua = $supply_off_ua"
echo "divider_off_ua = $divider_off_ua"
echo "lo_settle_ns = $lo_settle_ns"
echo "load_ff = $load_ff"
echo "load_ac_ff = $load_ac_ff"
echo "highpass_mhz = $highpass_mhz"
echo "gain_2g44 = $gain_2g44"
echo "gain_400m = $gain_400m"
.endc

.end
