* Tinquell control testbench on the real ramp at code 0

.param t_det_fall=132n
.csparam vdd_bench = {vdd}

* supplies
vvddl vddl 0 pwl(0 0 1n {vdd})
vvddh vddh 0 pwl(0 0 1n {vddh})
vvss vss 0 0

* EN through 1 kOhm, once the supply detector reads good
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 1k

* DET at its pin through 1 kOhm with 100 ps edges, standing for the sense. It rises before
* EN and falls inside the arming reset (20 to 75 ns), then rises once the channel is armed
* and falls inside that reset (early DONE) or at t_det_fall (late DONE).
vdet det_src 0 pwl(0 0 4n 0 4.1n {vdd} 25n {vdd} 25.1n 0
+ 130n 0 130.1n {vdd} {t_det_fall} {vdd} {t_det_fall+0.1n} 0)
rdet det_src det 1k
cdet det 0 6f

* code 0 through 1 kOhm, and the mirror on the bench reference
rcode0 code0 vss 1k
rcode1 code1 vss 1k
rcode2 code2 vss 1k
rcode3 code3 vss 1k
iref iref 0 1u
rref iref 0 100meg
xrep irep irep vddh vddh sg13_hv_pmos w=2u l=0.5u ng=1

* devices under test, with DONE from the ramp
xramp det code0 code1 code2 code3 codeq0 codeq1 codeq2 codeq3 ilsb done iref vddl vss ramp
xmirror iref codeq0 codeq1 codeq2 codeq3 ilsb irep vddl vss mirror
cdone done 0 4f
xctl done det en good rst pulse vddl vss control
xsupply good vddh vddl vss supply

* loads: the reset block on RST with the cathode's 200 fF, and the counter bridge
crst rst 0 5f
xreset rst rst_h rstb_h cath vddh vddh vddl vss reset
ccath cath 0 200f
cpulse pulse 0 5f

.control
save v(rst) v(pulse) v(done) v(det) v(en) v(xctl.ready)
set failed = 0

* arming, disarmed DET and an armed DET with DONE falling inside the reset
* Steps up to 50 ps between the edges: at tt every figure came out within 3 ps of a
* run capped at 5 ps, in a sixth of its time.
tran 5p 150n 0 50p
let half = vdd_bench/2
let n = length(time)
let tt = time[1,n-1]
let rst_up = (v(rst)[1,n-1] ge half) and (v(rst)[0,n-2] lt half)
let pulse_up = (v(pulse)[1,n-1] ge half) and (v(pulse)[0,n-2] lt half)
let disarmed_pulses = floor(mean(pulse_up and (tt lt 120n))*length(tt) + 0.5)
let arming_count = floor(mean(rst_up and (tt gt 20n) and (tt lt 120n))*length(tt) + 0.5)
let armed_pulses = floor(mean(pulse_up and (tt gt 120n))*length(tt) + 0.5)
let done_to_rst = -1
meas tran done_to_rst trig v(done) val=half rise=1 td=120n targ v(rst) val=half rise=1 td=120n
let w_rst = -1
meas tran w_rst trig v(rst) val=half rise=1 td=120n targ v(rst) val=half fall=1 td=120n
let recovery = -1
meas tran recovery trig v(rst) val=half fall=1 td=120n targ v(xctl.ready) val=half rise=1 td=120n
let t_rise = -1
meas tran t_rise when v(rst)=half rise=1 td=120n
let t_done_fall = -1
meas tran t_done_fall when v(done)=half fall=1 td=120n
let rst_before = 1
meas tran rst_before find v(rst) at=125n
if rst_before gt half
  echo "control: the arming reset has not ended before the armed DET"
  set failed = 1
end
if (done_to_rst le 0) or (w_rst le 0) or (recovery le 0) or (t_rise le 0) or (t_done_fall le 0)
  echo "control: a measure of the early-DONE run failed"
  set failed = 1
end
if t_done_fall ge t_rise + w_rst
  echo "control: DONE did not fall inside the reset in the early-DONE run"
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

* Late DONE, 0.5 ns after W_RST would have ended. DET falls at a first guess, and one
* more run corrects the guess by the offset measured.
let t_fall_late = t_rise + w_rst + 0.3e-9
set t_fall_late = "$&t_fall_late"
set late_done_rst_ns = -1
set late_offset_ns = -1
set second_rst = -1
repeat 2
  alterparam t_det_fall = $t_fall_late
  reset
  tran 5p 150n 0 50p
  let half = vdd_bench/2
  let n = length(time)
  let tt = time[1,n-1]
  let rst_up = (v(rst)[1,n-1] ge half) and (v(rst)[0,n-2] lt half)
  let late_rises = floor(mean(rst_up and (tt gt 120n))*length(tt) + 0.5) - 1
  let t_rise = -1
  meas tran t_rise when v(rst)=half rise=1 td=120n
  let t_done_fall = -1
  meas tran t_done_fall when v(done)=half fall=1 td=120n
  let late_width = -1
  meas tran late_width trig v(rst) val=half rise=1 td=120n targ v(rst) val=half fall=1 td=120n
  if (t_rise le 0) or (t_done_fall le 0) or (late_width le 0)
    echo "control: a measure of the late-DONE run failed"
    set failed = 1
    break
  end
  let offset = (t_done_fall - t_rise)/1n - $w_rst_ns
  let late_ns = late_width/1n
  let t_fall_late = $t_fall_late + (0.5 - offset)*1e-9
  set t_fall_late = "$&t_fall_late"
  set late_offset_ns = "$&offset"
  set late_done_rst_ns = "$&late_ns"
  set second_rst = "$&late_rises"
end

if $failed = 0
  echo "done_to_rst_ns = $done_to_rst_ns"
  echo "w_rst_ns = $w_rst_ns"
  echo "recovery_ns = $recovery_ns"
  echo "late_done_rst_ns = $late_done_rst_ns"
  echo "late_done_ns = $late_offset_ns"
  echo "second_rst = $second_rst"
  echo "arming_rst = $arming_rst"
  echo "pulse_while_disarmed = $pulse_while_disarmed"
  echo "pulse_armed = $pulse_armed"
end

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
