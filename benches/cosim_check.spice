* Tinquell counter through d_cosim, standalone check

.param vdd=1.2

* clock, reset and a pulse burst
vclk clk 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
vrstn rstn 0 pwl(0 0 12n 0 12.1n {vdd})
* one pulse in reset, five 1.5 ns apart, two 3 ns apart, then none
vpulse pulse 0 pwl(0 0
+ 5n 0 5.05n {vdd} 5.55n {vdd} 5.6n 0
+ 25n 0 25.05n {vdd} 25.55n {vdd} 25.6n 0
+ 26.5n 0 26.55n {vdd} 27.05n {vdd} 27.1n 0
+ 28n 0 28.05n {vdd} 28.55n {vdd} 28.6n 0
+ 29.5n 0 29.55n {vdd} 30.05n {vdd} 30.1n 0
+ 31n 0 31.05n {vdd} 31.55n {vdd} 31.6n 0
+ 80n 0 80.05n {vdd} 80.55n {vdd} 80.6n 0
+ 83n 0 83.05n {vdd} 83.55n {vdd} 83.6n 0)

* counter hook-up
* Both thresholds sit at VDDL/2, because an unknown level between them gives the
* Verilog two posedges (0 to x, x to 1) on every edge. Every bridge and d_cosim
* delay is set, because the defaults are 1 ns.
aclk [clk rstn pulse] [clk_d rstn_d pulse_d] counter_in
.model counter_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ahigh high_d counter_high
.model counter_high d_pullup
alow low_d counter_low
.model counter_low d_pulldown
* The vectors are listed from the most significant bit down: din[18] first,
* so the threshold leads and clk comes last. Window 10 clocks, threshold 3.
acounter [low_d low_d low_d low_d low_d low_d high_d high_d
+ low_d low_d low_d low_d high_d low_d high_d low_d
+ pulse_d rstn_d clk_d]
+ [valid_d bit_d count7 count6 count5 count4 count3 count2 count1 count0] counter_cosim
.model counter_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/counter/counter_cosim.vvp"] delay=10p
aout [count0 count1 count2 count3 count4 count5 count6 count7 bit_d valid_d]
+ [c0 c1 c2 c3 c4 c5 c6 c7 bit valid] counter_out
.model counter_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

.control
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(bit) v(valid)
tran 10p 180n
let count = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7)
let expected_count = vector(3)
let expected_count[0] = 5
let expected_count[1] = 2
let expected_count[2] = 0
let expected_bit = vector(3)
let expected_bit[0] = 1
let expected_bit[1] = 0
let expected_bit[2] = 0
let errors = 0
set failed = 0
foreach window 1 2 3
  let t_valid = -1
  meas tran t_valid when v(valid)=0.5 rise=$window
  if t_valid le 0
    echo "cosim_check: no valid for window $window"
    set failed = 1
  else
    let t_sample = t_valid + 1n
    meas tran window_count find count at=t_sample
    meas tran window_bit find v(bit) at=t_sample
    let index = $window - 1
    let errors = errors + (abs(window_count - expected_count[index]) gt 0.1) + (abs(window_bit - expected_bit[index]) gt 0.1)
    set count_window$window = "$&window_count"
    set bit_window$window = "$&window_bit"
  end
end
if $failed = 0
  echo "count_window1 = $count_window1"
  echo "bit_window1 = $bit_window1"
  echo "count_window2 = $count_window2"
  echo "bit_window2 = $bit_window2"
  echo "count_window3 = $count_window3"
  echo "bit_window3 = $bit_window3"
  echo "cosim_errors = $&errors"
end

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
