* Model: front-end figures of one photon and of the avalanche held by its reset
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice

.param t_en=12n t_photon=95n t_held_end=103n t_stop=170n

* supplies and pins
Vh vddh 0 pwl(0 0 5n {vddh})
Vl vddl 0 pwl(0 0 5n {vdd})
Ven en 0 pwl(0 0 {t_en} 0 {t_en+0.1n} {vdd})
Vcode code 0 0

* one trigger, held high through the dead time
* The photon fires the SPAD at once. The trigger is still high when the reset lifts the
* cathode back above breakdown, so the SPAD fires again there and that avalanche is held
* by the reset PMOS until the pulse ends.
Vtrig trig 0 pwl(0 0 {t_photon} 0 {t_photon+0.05n} {vdd} {t_held_end} {vdd} {t_held_end+0.05n} 0)

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

* levels and times for the control section
Vpar_h par_h 0 {vddh}
Vpar_l par_l 0 {vdd}
Vpar_x par_x 0 {vex}
Vpar_t par_t 0 {t_photon*1e9}

.save v(trig) v(fired) v(pulse) v(cath) v(xrig.xspad.aval) v(xrig.xchan.det)
+ v(xrig.xchan.rst) v(xrig.xchan.rst_h) v(xrig.xchan.xcontrol.armed)
+ v(par_h) v(par_l) v(par_x) v(par_t)
* A 100 ps print step lets the simulator take long steps between the edges, which it
* still steps finely. At tt every figure came within 6 ps of a 20 ps print step, in a
* third of the time.
.tran 100p {t_stop}

.control
run
let vh = v(par_h)[0]
let vl = v(par_l)[0]
let vx = v(par_x)[0]
let hh = vh / 2
let hl = vl / 2
let bd = vh - vx
let lquench = vh - vx - 0.1
let t0 = v(par_t)[0] * 1e-9 - 1n
let failed = 0

* the channel armed and out of reset before the photon
let armed = -1
meas tran armed find v(xrig.xchan.xcontrol.armed) at=$&t0
let rst_before = -1
meas tran rst_before find v(xrig.xchan.rst) at=$&t0
if (armed lt hl) | (rst_before gt hl) | (rst_before lt -0.5)
  echo "error: the channel is not armed or still in reset before the photon"
  let failed = 1
end

* quenched photon: edges in the order they happen
let t_trig = -1
let t_det = -1
let t_quench = -1
let t_rst = -1
let t_rsth = -1
let t_bd = -1
let t_rst_fall = -1
let t_rsth_fall = -1
let t_held_det = -1
meas tran t_trig when v(trig)=$&hl rise=1 td=$&t0
meas tran t_det when v(xrig.xchan.det)=$&hl rise=1 td=$&t0
meas tran t_quench when v(cath)=$&lquench fall=1 td=$&t0
meas tran t_rst when v(xrig.xchan.rst)=$&hl rise=1 td=$&t0
meas tran t_rsth when v(xrig.xchan.rst_h)=$&hh rise=1 td=$&t0
if t_rsth gt 0
  meas tran t_bd when v(cath)=$&bd rise=1 td=$&t_rsth
end
if t_rst gt 0
  meas tran t_rst_fall when v(xrig.xchan.rst)=$&hl fall=1 td=$&t_rst
end
if t_rst_fall gt 0
  meas tran t_rsth_fall when v(xrig.xchan.rst_h)=$&hh fall=1 td=$&t_rst_fall
end
if t_rsth_fall gt 0
  meas tran t_held_det when v(xrig.xchan.det)=$&hl rise=1 td=$&t_rsth_fall
end
if (t_trig le t0) | (t_det le t_trig) | (t_quench le t_trig) | (t_rst le t_det) | (t_rsth le t_rst)
  echo "error: an edge of the quenched photon is missing"
  let failed = 1
end
if (t_bd le t_rsth) | (t_rst_fall le t_rst) | (t_rsth_fall le t_rst_fall) | (t_held_det le t_rsth_fall)
  echo "error: an edge of the reset or of the held avalanche is missing"
  let failed = 1
end

* firings and pulses: the photon and the held avalanche, each counted once
let n = length(time)
let fired_hi = v(fired) gt 0.5
let pulse_hi = v(pulse) gt hl
let fires = floor(mean((fired_hi[1,n-1] - fired_hi[0,n-2]) gt 0.5) * (n - 1) + 0.5)
let pulses = floor(mean((pulse_hi[1,n-1] - pulse_hi[0,n-2]) gt 0.5) * (n - 1) + 0.5)
echo "firings = $&fires"
echo "pulses = $&pulses"
if (fires ne 2) | (pulses ne 2)
  echo "error: expected two firings and two pulses"
  let failed = 1
end

* avalanche charge through R_S, quenched and held
let q_quenched = -1
let q_held = -1
let t_split = t_bd - 10p
let t_end = time[n-1]
let avalanche = (v(cath) - v(xrig.xspad.aval)) / 1k
if failed eq 0
  meas tran q_quenched integ avalanche from=$&t0 to=$&t_split
  meas tran q_held integ avalanche from=$&t_split to=$&t_end
  if (q_quenched le 0) | (q_held le 0)
    echo "error: an avalanche charge did not integrate"
    let failed = 1
  end
end

if failed eq 0
  let det_ns = (t_det - t_trig) * 1e9
  let quench_ns = (t_quench - t_trig) * 1e9
  let rsth_rise_ns = (t_rsth - t_rst) * 1e9
  let recharge_ns = (t_bd - t_rsth) * 1e9
  let rsth_fall_ns = (t_rsth_fall - t_rst_fall) * 1e9
  let held_det_ns = (t_held_det - t_rsth_fall) * 1e9
  let charge_quenched_pc = q_quenched * 1e12
  let charge_held_pc = q_held * 1e12
  echo "det_ns = $&det_ns"
  echo "quench_ns = $&quench_ns"
  echo "rsth_rise_ns = $&rsth_rise_ns"
  echo "recharge_ns = $&recharge_ns"
  echo "rsth_fall_ns = $&rsth_fall_ns"
  echo "held_det_ns = $&held_det_ns"
  echo "charge_quenched_pc = $&charge_quenched_pc"
  echo "charge_held_pc = $&charge_held_pc"
end

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
