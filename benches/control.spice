* Tinquell control testbench with an emulated quench loop

.subckt bench_inv a y vddl vss
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp y a vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
.ends bench_inv

.subckt bench_reset_input a vddl vss
xmn1 y1 a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmp1 y1 a vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1
xmn2 y2 a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp2 y2 a vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1
.ends bench_reset_input

.csparam vdd_bench = {vdd}

* supply ramp
vvddl vddl 0 pwl(0 0 1n {vdd})
vvss vss 0 0

* EN through 1 kOhm with 100 ps edges
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd} 25n {vdd} 25.1n 0 110n 0 110.1n {vdd})
ren en_src en 1k

* photon triggers, one while EN is low and one while armed
* EN rises again at 110 ns and the photon comes at 195 ns, after the arming reset (20 to
* 75 ns) that follows it.
vtrig trig 0 pwl(0 0 3n 0 3.05n 1 3.25n 1 3.3n 0 195n 0 195.05n 1 195.25n 1 195.3n 0)

* Loop emulation. The sense and the code-0 path are replaced by state nodes on
* 1 pF with 20 ps time constants. age counts 1 V/ns while RST is high, det is
* cleared once age passes V(tdet), and done follows det by 0.5 ns up and 0.3 ns
* down. The 1 GOhm resistors only give the operating point a DC path.
vtdet tdet 0 0.6
bage 0 age i = 1m*0.5*(1+tanh((v(rst)-{vdd}/2)/0.03)) - 0.05*v(age)*0.5*(1-tanh((v(rst)-{vdd}/2)/0.03))
cage age 0 1p
rleak_age age 0 1g
bdet 0 det i = 0.05*(1-v(det))*0.5*(1+tanh((v(trig)-0.5)/0.05)) - 0.05*v(det)*0.5*(1+tanh((v(age)-v(tdet))/0.02))
cdet det 0 1p
rleak_det det 0 1g
bhigh 0 high i = 1m*0.5*(1+tanh((v(det)-0.5)/0.05)) - 0.05*v(high)*0.5*(1-tanh((v(det)-0.5)/0.05))
chigh high 0 1p
rleak_high high 0 1g
blow 0 low i = 1m*0.5*(1-tanh((v(det)-0.5)/0.05)) - 0.05*v(low)*0.5*(1+tanh((v(det)-0.5)/0.05))
clow low 0 1p
rleak_low low 0 1g
bdone 0 done_state i = 0.05*(1-v(done_state))*0.5*(1+tanh((v(high)-0.5)/0.02)) - 0.05*v(done_state)*0.5*(1+tanh((v(low)-0.3)/0.02))
cdone done_state 0 1p
rleak_done done_state 0 1g

* lv drivers standing in for the sense shifter and the ramp inverter
bdetb detb_src 0 v = (1-v(det))*v(vddl)
xdetdrv detb_src det_in vddl vss bench_inv
bdoneb doneb_src 0 v = (1-v(done_state))*v(vddl)
xdonedrv doneb_src done_in vddl vss bench_inv
* DET also drives the ramp's DET inputs
cdetload det_in 0 4f

* device under test
xctl done_in det_in en rst pulse vddl vss control

* loads: the gates on RST in the reset block, and the counter bridge
xrstload rst vddl vss bench_reset_input
cpulse pulse 0 5f

.control
save v(rst) v(pulse) v(done_in) v(det_in) v(en) v(xctl.ready)
set failed = 0

* early DONE, arming and disarmed cases
tran 5p 230n
let half = vdd_bench/2
let n = length(time)
let tt = time[1,n-1]
let rst_up = (v(rst)[1,n-1] ge half) and (v(rst)[0,n-2] lt half)
let pulse_up = (v(pulse)[1,n-1] ge half) and (v(pulse)[0,n-2] lt half)
let disarmed_pulses = floor(mean(pulse_up and (tt lt 25n))*length(tt) + 0.5)
let arming_count = floor(mean(rst_up and (tt gt 110n) and (tt lt 125n))*length(tt) + 0.5)
let armed_pulses = floor(mean(pulse_up and (tt gt 125n))*length(tt) + 0.5)
let done_to_rst = -1
meas tran done_to_rst trig v(done_in) val=half rise=1 td=190n targ v(rst) val=half rise=1 td=190n
let w_rst = -1
meas tran w_rst trig v(rst) val=half rise=1 td=190n targ v(rst) val=half fall=1 td=190n
let recovery = -1
meas tran recovery trig v(rst) val=half fall=1 td=190n targ v(xctl.ready) val=half rise=1 td=190n
if (done_to_rst le 0) or (w_rst le 0) or (recovery le 0)
  echo "control: a measure of the early-DONE run failed"
  set failed = 1
end
let done_to_rst_ns = done_to_rst/1n
let w_rst_ns = w_rst/1n
let recovery_ns = recovery/1n
set done_to_rst_ns = "$&done_to_rst_ns"
set w_rst_ns = "$&w_rst_ns"
set recovery_ns = "$&recovery_ns"
set arming_rst = "$&arming_count"
set pulse_while_disarmed = "$&disarmed_pulses"
set pulse_armed = "$&armed_pulses"

* Late DONE, 0.5 ns after W_RST would have ended. DONE trails det by about
* 0.3 ns, so the first guess clears det at W_RST + 0.2 ns, and one more run
* corrects the guess by the offset measured.
let t_det_late = w_rst_ns + 0.2
set t_det_late = "$&t_det_late"
set late_done_rst_ns = -1
set late_offset_ns = -1
set second_rst = -1
repeat 2
  alter vtdet dc = $t_det_late
  tran 5p 230n
  let half = vdd_bench/2
  let n = length(time)
  let tt = time[1,n-1]
  let rst_up = (v(rst)[1,n-1] ge half) and (v(rst)[0,n-2] lt half)
  let late_rises = floor(mean(rst_up and (tt gt 190n))*length(tt) + 0.5) - 1
  let t_rise = -1
  meas tran t_rise when v(rst)=half rise=1 td=190n
  let t_done_fall = -1
  meas tran t_done_fall when v(done_in)=half fall=1 td=190n
  let late_width = -1
  meas tran late_width trig v(rst) val=half rise=1 td=190n targ v(rst) val=half fall=1 td=190n
  if (t_rise le 0) or (t_done_fall le 0) or (late_width le 0)
    echo "control: a measure of the late-DONE run failed"
    set failed = 1
    break
  end
  let offset = (t_done_fall - t_rise)/1n - $w_rst_ns
  let late_ns = late_width/1n
  let t_det_late = $t_det_late + 0.5 - offset
  set t_det_late = "$&t_det_late"
  set late_offset_ns = "$&offset"
  set late_done_rst_ns = "$&late_ns"
  set second_rst = "$&late_rises"
end

if $failed = 0
  echo "done_to_rst_ns = $done_to_rst_ns"
  echo "w_rst_ns = $w_rst_ns"
  echo "recovery_ns = $recovery_ns"
  echo "late_done_rst_ns = $late_done_rst_ns"
  echo "late_done_offset_ns = $late_offset_ns"
  echo "second_rst = $second_rst"
  echo "arming_rst = $arming_rst"
  echo "pulse_while_disarmed = $pulse_while_disarmed"
  echo "pulse_armed = $pulse_armed"
end
.endc
