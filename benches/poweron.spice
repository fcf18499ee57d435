* Power-on: the whole channel from supply ramps in both orders, EN tied high
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice

* With the reset latch's pull-up at 2 um the tt run stopped on 'timestep too small' at the
* quench's NOR at 17.9 us with VDDL ramped first. A 1 TOhm shunt and 0.3 fF on every
* node let it through, as in the arming bench.
.option rshunt=1e12 cshunt=3e-16

* ramp length and latch state, which make poweron-slow changes, and the ramp starts,
* which the control section swaps for the second order
.param t_ramp=10u q_on=0.3 q_off=0
.param t_l=0.1u t_h={0.1u+t_ramp}
.csparam vdd_bench = {vdd}
.csparam vddh_bench = {vddh}
.csparam ramp = {t_ramp}
.csparam vex_bench = {vex}

* supplies, one after the other
Vh vddh 0 pwl(0 0 {t_h} 0 {t_h+t_ramp} {vddh})
Vl vddl 0 pwl(0 0 {t_l} 0 {t_l+t_ramp} {vdd})
Vcode code 0 0

* photons: one 0.3 us after the first ramp, while only VDDH is up in the VDDH-first
* order, and three once both supplies have been up for 200 ns. With only VDDH up the
* supply clear keeps RST_H low, and at the three corners the sense trips during the ramp
* (near VDDH 0.62 V) and the quench holds the cathode at 0.6 to 0.8 V, under breakdown,
* so the early photon cannot fire. Where the sense has not tripped (ff, 85 C, VDDH 3.0 V
* in the held bench) the cathode is at VDDH and the load quenches it. The bench expects
* one firing or none from the cathode just before the photon.
.param t_p0={t_ramp+0.4u} t_p1={2*t_ramp+0.3u} t_p2={2*t_ramp+0.5u} t_p3={2*t_ramp+0.7u}
.csparam photon_early = {t_p0}
.csparam photon_first = {t_p1}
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
set early_found = 0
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

* The ramps are slow beside every time constant of the channel, and its fast edges (the
* photons, the arming reset) set their own steps. At tt a 10 ns ceiling moved the zero
* error by 0.5 mV against a 1 ns one, in a third of the CPU.
set step = 10n

* order 1 ramps VDDL first, order 2 VDDH first
foreach order 1 2
  if $order = 2
    alterparam t_h = 0.1e-6
    alterparam t_l = $t_second
    reset
  end

  * Steps of at most STEP through the ramps; the photons force their own.
  tran 0.1n $t_stop 0 $step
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
  echo "poweron: order $order, $&early_fired firings before both supplies have been up 100 ns"
  echo "poweron: order $order, $&early pulses before both supplies have been up 100 ns, $&late after for $&expected photons"
  let total = $early_pulses + early
  set early_pulses = $&total
  let total = $late_pulses + late
  set late_pulses = $&total
  let total = $late_expected + expected
  set late_expected = $&total
  let total = $early_firings + early_fired
  set early_firings = $&total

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
  * GOOD must rise after the second ramp starts and before the supplies have been up
  * 100 ns, and the arming reset must end before the first photon after arming.
  let second = $t_second
  let first_photon = photon_first
  meas tran t_good when v(xrig.xchan.good)=$&half_l rise=1 td=$&second
  if (t_good > second) & (t_good < ready)
    meas tran t_end when v(xrig.xchan.rst_h)=$&half_h fall=1 td=$&t_good
  end
  if (t_end > t_good) & (t_end < first_photon)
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
    echo "poweron: order $order, no GOOD before the supplies were up 100 ns, or no arming reset ending before the first photon"
  end

  * SG against the replica just before the first photon after arming
  let sg_ready = -1
  let irep_ready = -1
  meas tran sg_ready find v(xrig.xchan.xsense.sg) at=$t_probe
  meas tran irep_ready find v(xrig.xchan.irep) at=$t_probe
  let ready_mv = abs(sg_ready - irep_ready) * 1e3
  echo "poweron: order $order, SG - replica before the first photon $&ready_mv mV"

  * The photon while only VDDH is up: the cathode's margin under breakdown just before
  * it, and the charge through R_S from just before it to 1 us after, whether it fires
  * or not. Only the VDDH-first order has VDDH up at that photon.
  if $order = 2
    let t_before = photon_early - 1n
    let t_after = photon_early + 1u
    let cath_early = -1
    meas tran cath_early find v(cath) at=$&t_before
    let breakdown = vddh_bench - vex_bench
    let early_margin = breakdown - cath_early
    let avalanche = (v(cath) - v(xrig.xspad.aval))/1e3
    let charge = -1e3
    meas tran charge integ avalanche from=$&t_before to=$&t_after
    let early_charge = abs(charge) * 1e12
    if (cath_early > 0) & (charge > -1)
      set early_found = 1
      set early_margin = $&early_margin
      set early_charge = $&early_charge
    end
  end
end

echo "early_pulses = $early_pulses"
echo "early_firings = $early_firings"
if $early_found = 1
  echo "early_margin_v = $early_margin"
  echo "early_charge_pc = $early_charge"
else
  echo "poweron: no cathode level at the photon while only VDDH is up"
end
echo "armed_pulses = $late_pulses"
echo "armed_photons = $late_expected"
echo "zero_resets = $zero_runs"
if $zero_runs = 2
  echo "zero_mv = $zero_mv"
end

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
