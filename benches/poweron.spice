* Power-on: the whole channel from supply ramps in both orders, EN tied high
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice

* ramp length and latch state, which make poweron-slow changes, and the ramp starts,
* which the control section swaps for the second order
.param t_ramp=10u q_on=0.3 q_off=0
.param t_l=0.1u t_h={0.1u+t_ramp}
.csparam vdd_bench = {vdd}
.csparam vddh_bench = {vddh}
.csparam ramp = {t_ramp}

* supplies, one after the other
Vh vddh 0 pwl(0 0 {t_h} 0 {t_h+t_ramp} {vddh})
Vl vddl 0 pwl(0 0 {t_l} 0 {t_l+t_ramp} {vdd})
Vcode code 0 0

* photons: one 0.3 us after the first ramp, while only VDDH is up in the VDDH-first
* order, and three once both supplies have been up for 200 ns
.param t_p0={t_ramp+0.4u} t_p1={2*t_ramp+0.3u} t_p2={2*t_ramp+0.5u} t_p3={2*t_ramp+0.7u}
Vtrig trig 0 pwl(0 0 {t_p0} 0 {t_p0+50p} {vdd} {t_p0+100p} {vdd} {t_p0+150p} 0
+ {t_p1} 0 {t_p1+50p} {vdd} {t_p1+100p} {vdd} {t_p1+150p} 0
+ {t_p2} 0 {t_p2+50p} {vdd} {t_p2+100p} {vdd} {t_p2+150p} 0
+ {t_p3} 0 {t_p3+50p} {vdd} {t_p3+100p} {vdd} {t_p3+150p} 0)

Xrig vddh vddh vddh vddl trig vddl code code code code pulse fired cath rig

* reset latches forced set at power-up
.ic v(xrig.xchan.xcontrol.q)={q_on} v(xrig.xchan.xcontrol.qb)={q_off}
+ v(xrig.xchan.xreset.q)={q_on} v(xrig.xchan.xreset.qb)={q_off}

.control
save v(pulse) v(fired) v(trig) v(vddh) v(vddl) v(xrig.xchan.good) v(xrig.xchan.rst_h)
+ v(xrig.xchan.xreset.q) v(xrig.xchan.xcontrol.q)
+ v(xrig.xchan.irep) v(xrig.xchan.xsense.sg) v(cath) v(xrig.xspad.aval)

* Totals pass between the two runs as shell variables, since each run starts a new plot.
set early_pulses = 0
set late_pulses = 0
set late_expected = 0
set early_firings = 0
set zero_mv = 0
set zero_runs = 0
let t_second = 0.1e-6 + ramp
let t_ready = 2*ramp + 0.2e-6
let t_probe = 2*ramp + 0.29e-6
let t_early = ramp/2
let t_stop = 2*ramp + 1e-6
set t_second = $&t_second
set t_ready = $&t_ready
set t_probe = $&t_probe
set t_early = $&t_early
set t_stop = $&t_stop

* order 1 ramps VDDL first, order 2 VDDH first
foreach order 1 2
  if $order = 2
    alterparam t_h = 0.1e-6
    alterparam t_l = $t_second
    reset
  end

  * Steps of at most 1 ns through the ramps; the photons force their own.
  tran 0.1n $t_stop 0 1n
  let n = length(time)
  let tt = time[1,n-1]
  let pulse_up = (v(pulse)[1,n-1] ge vdd_bench/2) and (v(pulse)[0,n-2] lt vdd_bench/2)
  let trig_up = (v(trig)[1,n-1] ge vdd_bench/2) and (v(trig)[0,n-2] lt vdd_bench/2)
  let fired_up = (v(fired)[1,n-1] ge 0.5) and (v(fired)[0,n-2] lt 0.5)
  let ready = $t_ready
  let early = floor(mean(pulse_up and (tt lt ready))*(n-1) + 0.5)
  let late = floor(mean(pulse_up and (tt ge ready))*(n-1) + 0.5)
  let expected = floor(mean(trig_up and (tt ge ready))*(n-1) + 0.5)
  let early_fired = floor(mean(fired_up and (tt lt ready))*(n-1) + 0.5)
  echo "poweron: order $order, $&early pulses before both supplies have been up 100 ns, $&late after for $&expected photons"
  let total = $early_pulses + early
  set early_pulses = $&total
  let total = $late_pulses + late
  set late_pulses = $&total
  let total = $late_expected + expected
  set late_expected = $&total
  if $order = 2
    set early_firings = $&early_fired
  end

  * latch states early in the first ramp, to show that the forcing held
  let q_reset = -1
  let q_control = -1
  meas tran q_reset find v(xrig.xchan.xreset.q) at=$t_early
  meas tran q_control find v(xrig.xchan.xcontrol.q) at=$t_early
  echo "poweron: order $order, half-way up the first ramp the reset latch Q is $&q_reset V and the control's q $&q_control V"

  * zero at the end of the arming reset, the first reset after GOOD rises
  let t_good = -1
  let t_end = -1
  let half_h = vddh_bench/2
  let half_l = vdd_bench/2
  meas tran t_good when v(xrig.xchan.good)=$&half_l rise=1
  if t_good > 0
    meas tran t_end when v(xrig.xchan.rst_h)=$&half_h fall=1 td=$&t_good
  end
  if t_end > 0
    let sg_end = -1
    let irep_end = -1
    meas tran sg_end find v(xrig.xchan.xsense.sg) at=$&t_end
    meas tran irep_end find v(xrig.xchan.irep) at=$&t_end
    let error_mv = abs(sg_end - irep_end) * 1e3
    let good_us = t_good * 1e6
    echo "poweron: order $order, GOOD at $&good_us us, arming reset ends with SG - replica $&error_mv mV"
    if error_mv > $zero_mv
      set zero_mv = $&error_mv
    end
    let total = $zero_runs + 1
    set zero_runs = $&total
  else
    echo "poweron: order $order, no GOOD or no arming reset"
  end

  * SG against the replica just before the first photon after arming
  let sg_ready = -1
  let irep_ready = -1
  meas tran sg_ready find v(xrig.xchan.xsense.sg) at=$t_probe
  meas tran irep_ready find v(xrig.xchan.irep) at=$t_probe
  let ready_mv = abs(sg_ready - irep_ready) * 1e3
  echo "poweron: order $order, SG - replica before the first photon $&ready_mv mV"

  * charge of the photon while only VDDH is up, through R_S from firing to switch open
  if $order = 2
    let t_fire = -1
    let t_open = -1
    meas tran t_fire when v(fired)=0.5 rise=1
    if t_fire > 0
      meas tran t_open when v(fired)=0.5 fall=1 td=$&t_fire
      if t_open < 0
        let t_open = time[n-1]
        echo "poweron: the avalanche while only VDDH was up had not stopped at the end"
      end
      let held = -1
      let avalanche = (v(cath) - v(xrig.xspad.aval))/1e3
      meas tran held integ avalanche from=$&t_fire to=$&t_open
      let held_nc = held * 1e9
      let held_us = (t_open - t_fire) * 1e6
      echo "held_charge_nc = $&held_nc"
      echo "held_time_us = $&held_us"
    end
  end
end

echo "early_pulses = $early_pulses"
echo "early_firings = $early_firings"
echo "armed_pulses = $late_pulses"
echo "armed_photons = $late_expected"
echo "zero_resets = $zero_runs"
if $zero_runs = 2
  echo "zero_mv = $zero_mv"
end
.endc
.end
