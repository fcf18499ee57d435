* Channel: dead time at code 0 and quench margin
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
Vtrig trig 0 pwl(0 0 {first} 0 {first+0.05n} {vdd} {first+0.1n} {vdd}
+ {first+0.15n} 0 {first+spacing} 0 {first+spacing+0.05n} {vdd} {first+spacing+0.1n} {vdd}
+ {first+spacing+0.15n} 0)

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

* single photon: quench margin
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
let margin = (release - cross) * 1e9
echo "quench_margin_ns = $&margin"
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


* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
