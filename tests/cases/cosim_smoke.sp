Kosvel tail search through d_cosim

.param vdd=1.2
.param period=31.25n

* SUPPLY AND STIMULI
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
vreset rst_n 0 pwl(0 0 70n 0 70.1n {vdd})
ven en 0 pwl(0 0 203n 0 203.1n {vdd})
vtest test_en 0 0
vtail2 test_tail2 0 0
vtail1 test_tail1 0 0
vtail0 test_tail0 0 0

* BRIDGES
* Equal thresholds, so that a slow edge never passes through an unknown
* state, which Verilog would count as an extra clock edge.
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=10p t_fall=10p)
.model ctrl d_cosim simulation="ivlng" sim_args=["build/cosim/kosvel_ctrl_cosim.vvp"] delay=10p

ainputs [clk rst_n en flag test_en test_tail2 test_tail1 test_tail0]
+ [clk_d rst_n_d en_d flag_d test_d test2_d test1_d test0_d] bridge_in
actrl [test2_d test1_d test0_d test_d flag_d en_d rst_n_d clk_d] [fail_d done_d tail2_d tail1_d tail0_d] ctrl
aoutputs [fail_d done_d tail2_d tail1_d tail0_d] [fail done tail2 tail1 tail0] bridge_out

* OUTPUT LOADS
cfail fail 0 2f
cdone done 0 2f
ctail2 tail2 0 2f
ctail1 tail1 0 2f
ctail0 tail0 0 2f

* OSCILLATOR STAND-IN
* The amplitude is above threshold from code 3 on and settles in about 5 ns.
bcode code 0 v=4*u(v(tail2)-{vdd/2}) + 2*u(v(tail1)-{vdd/2}) + u(v(tail0)-{vdd/2})
rsettle code settled 1k
csettle settled 0 5p
bflag flag_raw 0 v={vdd}*u(v(settled)-2.5)*u(v(en)-{vdd/2})
rflag flag_raw flag 1k
cflag flag 0 1p

.control
set num_threads=1
let tail_code = -1
let done_bit = -1
let fail_bit = -1
let search_clocks = -1

tran 50p 1.2u

* RESULTS
meas tran level_vdd find v(vdd) at=1.15u
meas tran level_tail2 find v(tail2) at=1.15u
meas tran level_tail1 find v(tail1) at=1.15u
meas tran level_tail0 find v(tail0) at=1.15u
meas tran level_done find v(done) at=1.15u
meas tran level_fail find v(fail) at=1.15u
meas tran time_en when v(en)=0.6 rise=1
meas tran time_done when v(done)=0.6 rise=1
let half = level_vdd/2
let tail_code = 4*(level_tail2 gt half) + 2*(level_tail1 gt half) + (level_tail0 gt half)
let done_bit = level_done gt half
let fail_bit = level_fail gt half
* Rising clock edges from en to the edge that set done.
let search_clocks = ceil((time_done - time_en)/31.25n)
echo "tail_code = $&tail_code"
echo "done = $&done_bit"
echo "fail = $&fail_bit"
echo "search_clocks = $&search_clocks"

* The stand-in trips at code 3, so the search must stop there.
let passed = (tail_code eq 3) and (done_bit eq 1) and (fail_bit eq 0)
if passed
  quit 0
else
  echo "cosim smoke search did not stop at code 3"
  quit 1
end
.endc

.end
