Kosvel amplitude detector and comparator bench

.param vthr=0.128
.param fosc=2.44e9
.param a0=0.62 t1=200n r1=560n a1=0.76 t2=760n r2=560n a2=0.62

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* ENABLE
Ven enraw 0 PULSE(0 {vdd} 20n 100p 100p 10u 20u)
Xbuf en enraw vddb 0 sg13g2_buf_1
Xinv enb en vddb 0 sg13g2_inv_1

* BIAS SINKS
* Both sinks are switched off while en is low, as in the bias block.
Iref vddb nref 10u
Rref vddb nref 1Meg
XMref nref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1
XMoff nref enb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMdet idet nref 0 0 sg13_lv_nmos w=4u l=1u ng=1
XMcmp icmp nref 0 0 sg13_lv_nmos w=4u l=1u ng=1

* THRESHOLD
Vref vref 0 {vthr}
Rdac vref vthr 10k

* TANK DRIVE
* v(vpp) is the differential peak-to-peak amplitude, shaped by a0..a2.
Vamp vpp 0 PWL(0 {a0} {t1} {a0} {t1+r1} {a1} {t2} {a1} {t2+r2} {a2} 10u {a2})
Bp sp 0 V = {vdd} + v(vpp)/4*sin(2*pi*fosc*time)
Bn sn 0 V = {vdd} - v(vpp)/4*sin(2*pi*fosc*time)
Rp sp outp 50
Rn sn outn 50

* LOAD PROBES
Bicos icos 0 V = (v(sp)-v(outp))/50*cos(2*pi*fosc*time)
Bvsin vsin 0 V = (v(outp)-{vdd})*sin(2*pi*fosc*time)

* DEVICES UNDER TEST
Xdet vdd 0 en outp outn vthr idet pk rep kosvel_detector
Xcmp vdd 0 pk rep icmp flag kosvel_comparator
Cflag flag 0 2f

.control
set num_threads=1

* RAMPS FROM 0.62 TO 0.76 VPP AND BACK AT 0.25 MV/NS
tran 20p 1320n 0 20p
let vhalf = 0.5*v(vdd)[0]
let vsupply = v(vdd)[0]
set vhalf = "$&vhalf"
meas tran ramp_off max v(flag) from=1n to=19n
meas tran ramp_early max v(flag) from=20n to=170n
meas tran ramp_t when v(flag)=$vhalf rise=1 from=200n
meas tran ramp_vpp find v(vpp) when v(flag)=$vhalf rise=1 from=200n
meas tran ramp_fall_vpp find v(vpp) when v(flag)=$vhalf fall=1 from=760n
let ramp_mid = 0.5*(ramp_vpp + ramp_fall_vpp)
let tbefore = ramp_t - 2n
meas tran ramp_pk avg v(pk) from=$&tbefore to=$&ramp_t
meas tran ramp_rep avg v(rep) from=$&tbefore to=$&ramp_t
meas tran ramp_tail avg v(xcmp.tail) from=$&tbefore to=$&ramp_t
meas tran ramp_cp avg v(xcmp.cp) from=$&tbefore to=$&ramp_t
meas tran ramp_idet avg v(idet) from=$&tbefore to=$&ramp_t
meas tran ramp_icmp avg v(icmp) from=$&tbefore to=$&ramp_t
meas tran ramp_idd avg i(Vdd) from=150n to=190n
meas tran ramp_idd_off avg i(Vdd) from=5n to=19n
let tail_headroom = vsupply - ramp_tail
let pair_headroom = ramp_tail - ramp_cp
let supply_ua = -1e6*ramp_idd
let supply_off_ua = -1e6*ramp_idd_off
set trip_vpp = "$&ramp_vpp"
set trip_fall_vpp = "$&ramp_fall_vpp"
set trip_mid_vpp = "$&ramp_mid"
set hold_pk = "$&ramp_pk"
set hold_rep = "$&ramp_rep"
set tail_headroom = "$&tail_headroom"
set pair_headroom = "$&pair_headroom"
set idet_pin = "$&ramp_idet"
set icmp_pin = "$&ramp_icmp"
set supply_ua = "$&supply_ua"
set supply_off_ua = "$&supply_off_ua"
set flag_off_ramp = "$&ramp_off"
set flag_early_ramp = "$&ramp_early"
let vpp_lo = 0.95*ramp_mid
let vpp_hi = 1.05*ramp_mid
set vpp_lo = "$&vpp_lo"
set vpp_hi = "$&vpp_hi"

* STEPS BETWEEN 0.95 AND 1.05 OF THE TRIP
alterparam a0 = $vpp_lo
alterparam t1 = 250n
alterparam r1 = 0.1n
alterparam a1 = $vpp_hi
alterparam t2 = 350n
alterparam r2 = 0.1n
alterparam a2 = $vpp_lo
reset
tran 20p 450n 0 20p
meas tran step_off max v(flag) from=1n to=19n
meas tran step_early max v(flag) from=20n to=170n
meas tran step_up when v(flag)=$vhalf rise=1 from=250n
meas tran step_down when v(flag)=$vhalf fall=1 from=350n
meas tran step_icos integ v(icos) from=190n to=230.983607n
meas tran step_vsin integ v(vsin) from=190n to=230.983607n
let delay_up = 1e9*(step_up - 250.1n)
let delay_down = 1e9*(step_down - 350.1n)
let load = 1e15*step_icos/(2*pi*2.44e9*step_vsin)
set flag_delay_up_ns = "$&delay_up"
set flag_delay_down_ns = "$&delay_down"
set load_ff = "$&load"
set flag_off_step = "$&step_off"
set flag_early_step = "$&step_early"

* ENABLE WITH THE AMPLITUDE ALREADY 5% ABOVE THE TRIP
alterparam a0 = $vpp_hi
alterparam a1 = $vpp_hi
alterparam a2 = $vpp_hi
reset
tran 20p 200n 0 20p
meas tran start_off max v(flag) from=1n to=19n
meas tran start_t when v(flag)=$vhalf rise=1 from=20n
meas tran start_flag find v(flag) at=170n
let enable_to_flag = 1e9*(start_t - 20.1n)
set flag_off_start = "$&start_off"
set enable_to_flag_ns = "$&enable_to_flag"
set flag_at_170ns = "$&start_flag"

echo "trip_vpp = $trip_vpp"
echo "trip_fall_vpp = $trip_fall_vpp"
echo "trip_mid_vpp = $trip_mid_vpp"
echo "hold_pk = $hold_pk"
echo "hold_rep = $hold_rep"
echo "tail_headroom = $tail_headroom"
echo "pair_headroom = $pair_headroom"
echo "idet_pin = $idet_pin"
echo "icmp_pin = $icmp_pin"
echo "flag_delay_up_ns = $flag_delay_up_ns"
echo "flag_delay_down_ns = $flag_delay_down_ns"
echo "flag_off_ramp = $flag_off_ramp"
echo "flag_off_step = $flag_off_step"
echo "flag_off_start = $flag_off_start"
echo "flag_early_ramp = $flag_early_ramp"
echo "flag_early_step = $flag_early_step"
echo "enable_to_flag_ns = $enable_to_flag_ns"
echo "flag_at_170ns = $flag_at_170ns"
echo "load_ff = $load_ff"
echo "supply_ua = $supply_ua"
echo "supply_off_ua = $supply_off_ua"
.endc

.end
