* Channel: dead time at code 0, quench margin and the reset-window sweep
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice

.param first=110n
.param spacing=40n
.param stop=100n

* supplies and pins
Vh vddh 0 pwl(0 0 5n {vddh})
Vl vddl 0 pwl(0 0 5n {vdd})
Ven en 0 pwl(0 0 15n 0 15.1n {vdd})
Vcode code 0 0

* two photons, the second one spacing after the first
.param pair=1
Vtrig trig_pair 0 pwl(0 0 {first} 0 {first+0.05n} {vdd*pair} {first+0.1n} {vdd*pair}
+ {first+0.15n} 0 {first+spacing} 0 {first+spacing+0.05n} {vdd*pair} {first+spacing+0.1n} {vdd*pair}
+ {first+spacing+0.15n} 0)

* Reset-window sweep in one run: a pair of photons every pair_period, the second one
* window_start after the first in the first pair and 0.25 ns later in each next pair.
* The two trains sit in series with the pair source, which is held at 0 V meanwhile.
.param sweep=0 window_start=2n pair_period=40n
Vtrain1 trig trig_first pulse(0 {vdd*sweep} {first} 0.05n 0.05n 0.05n {pair_period})
Vtrain2 trig_first trig_pair pulse(0 {vdd*sweep} {first+window_start} 0.05n 0.05n 0.05n
+ {pair_period+0.25n})

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

* levels for the control section
Vlevel_bd level_bd 0 {vddh - vex}
Vlevel_quench level_quench 0 {vddh - vex - 0.1}
Vlevel_h level_h 0 {vddh / 2}
Vlevel_l level_l 0 {vdd / 2}

.save v(trig) v(fired) v(pulse) v(cath) v(xrig.xchan.rst) v(xrig.xchan.rst_h)
+ v(xrig.xchan.xcontrol.armed) v(level_bd) v(level_quench) v(level_h) v(level_l)
* A 100 ps print step lets the simulator take long steps through the arming reset. It
* still steps finely at every edge: at tt on the schematic the bisection gave the same
* dead time as with 20 ps and the quench margin came out 5 ps shorter, in half the time.
.tran 100p {stop}

.control
set first = 110e-9
alterparam first = $first

* single photon: quench margin and the reset window
alterparam spacing = 200e-9
alterparam stop = 145e-9
reset
run
let bd = v(level_bd)[0]
let quench = v(level_quench)[0]
let half_h = v(level_h)[0]
let half_l = v(level_l)[0]
set half_l = "$&half_l"
meas tran cross when v(cath)=$&bd fall=1 td=$first
meas tran release when v(xrig.xchan.rst_h)=$&half_h rise=1 td=$first
meas tran recover when v(cath)=$&bd rise=1 td=$first
meas tran rstfall when v(xrig.xchan.rst)=$&half_l fall=1 td=$first
let margin = (release - cross) * 1e9
echo "quench_margin_ns = $&margin"
let window_start = recover - $first
let window_stop = rstfall + 3n - $first
set window_start = "$&window_start"
set window_stop = "$&window_stop"
destroy all

* bisection of the second photon's spacing
set lo = 0
set hi = 20e-9
let step = 0
while step < 9
  if step eq 0
    let trial = $hi
  else
    let trial = ($lo + $hi) / 2
  end
  set trial = "$&trial"
  let stop = $first + $trial + 20e-9
  set stop = "$&stop"
  alterparam spacing = $trial
  alterparam stop = $stop
  reset
  run
  let fired_hi = v(fired) gt 0.5
  let pulse_hi = v(pulse) gt $half_l
  let n = length(fired_hi)
  let fires = mean((fired_hi[1,n-1] - fired_hi[0,n-2]) gt 0.5) * (n - 1)
  let pulses = mean((pulse_hi[1,n-1] - pulse_hi[0,n-2]) gt 0.5) * (n - 1)
  * the counts are means times lengths, so compare them with a margin
  let good = (abs(fires - 2) lt 0.5) & (abs(pulses - 2) lt 0.5)
  set good = "$&good"
  echo "bisection at $trial: $&fires firings, $&pulses pulses"
  destroy all
  if step eq 0
    if $good eq 0
      echo "bisection: the longest spacing does not give two pulses"
      set hi = -1
      let step = 9
    end
  else
    if $good eq 1
      set hi = "$trial"
    else
      set lo = "$trial"
    end
  end
  let step = step + 1
end
if $hi gt 0
  let dead = $hi * 1e9
  echo "dead_time_ns = $&dead"
end

* second photon across the reset window
* Every pair must end armed and with one pulse for each firing before the next starts.
set pairs = 40
set period = 40e-9
let needed = floor(($window_stop - $window_start) / 0.25e-9 + 1e-3) + 1
if needed gt $pairs
  echo "error: the window sweep needs $&needed points and the run holds $pairs pairs"
  let needed = 0
end
let stop = $first + $pairs * $period - 2e-9
set stop = "$&stop"
alterparam sweep = 1
alterparam pair_period = $period
alterparam window_start = $window_start
alterparam pair = 0
alterparam stop = $stop
reset
run
let fired_hi = v(fired) gt 0.5
let pulse_hi = v(pulse) gt $half_l
let n = length(fired_hi)
let tt = time[1,n-1]
let fire_up = (fired_hi[1,n-1] - fired_hi[0,n-2]) gt 0.5
let pulse_up = (pulse_hi[1,n-1] - pulse_hi[0,n-2]) gt 0.5
let points = 0
let failures = 0
let k = 0
while k < needed
  let from = $first + k * $period - 2e-9
  let to = from + $period
  let fires = floor(mean(fire_up and (tt gt from) and (tt le to)) * (n - 1) + 0.5)
  let pulses = floor(mean(pulse_up and (tt gt from) and (tt le to)) * (n - 1) + 0.5)
  meas tran armed_end find v(xrig.xchan.xcontrol.armed) at=$&to
  let failed = (fires ne pulses) | (fires lt 1) | (armed_end lt $half_l)
  let points = points + 1
  let failures = failures + failed
  if failed eq 1
    let trial = $window_start + k * 0.25e-9
    echo "window point $&trial: $&fires firings, $&pulses pulses, armed at the end $&armed_end"
  end
  let k = k + 1
end
if needed gt 0
  echo "window_points = $&points"
  echo "window_failures = $&failures"
end
.endc
.end
