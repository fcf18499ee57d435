* Reset window: a second photon swept across the reset and the 5 ns after it, code 0
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice

* The sweep runs in pieces side by side (python3 -m tinquell.window_bench). With sweep at
* 0 only the first photon is left, and the run finds where the window lies. A piece runs
* the points first_point to first_point + pairs - 1 of the window, one pair each.
.param first=110n pair_period=30n
.param sweep=0 pairs=1 first_point=0 window_start=0
.param stop={first + pairs * pair_period + 2n}
.csparam first_at = {first}
.csparam period = {pair_period}
.csparam sweeping = {sweep}
.csparam piece_pairs = {pairs}
.csparam piece_first = {first_point}
.csparam start_at = {window_start}

* supplies and pins
Vh vddh 0 pwl(0 0 5n {vddh})
Vl vddl 0 pwl(0 0 5n {vdd})
Ven en 0 pwl(0 0 15n 0 15.1n {vdd})
Vcode code 0 0

* Pairs of photons, one pair every pair_period. The second photon of the piece's first
* pair comes at its point of the window after the first photon, and 0.25 ns later in
* each next pair.
Vtrain1 trig trig_first pulse(0 {vdd} {first} 0.05n 0.05n 0.05n {pair_period})
Vtrain2 trig_first 0 pulse(0 {vdd*sweep} {first+window_start+first_point*0.25n} 0.05n 0.05n 0.05n
+ {pair_period+0.25n})
Vonly_first trig_gate 0 pwl(0 1 {first+1n} 1 {first+1.1n} {sweep})

Xrig vddh vddh vddh vddl trig_photon en code code code code pulse fired cath rig
Bphoton trig_photon 0 V = v(trig) * v(trig_gate)

* levels for the control section
Vlevel_quench level_quench 0 {vddh - vex - 0.1}
Vlevel_sense level_sense 0 {vddh - 0.3}
Vlevel_h level_h 0 {vddh / 2}
Vlevel_l level_l 0 {vdd / 2}

.save v(fired) v(pulse) v(cath) v(xrig.xchan.rst) v(xrig.xchan.rst_h) v(xrig.xchan.det_h)
+ v(xrig.xchan.xcontrol.armed) v(level_quench) v(level_sense) v(level_h) v(level_l)
+ @r.xrig.xspad.rs[i]
.tran 100p {stop}

.control
run
let half_h = v(level_h)[0]
let half_l = v(level_l)[0]
let quench = v(level_quench)[0]
let sense_level = v(level_sense)[0]
set half_l = "$&half_l"
set half_h = "$&half_h"
set quench = "$&quench"
set sense_level = "$&sense_level"
let first = first_at
set first = "$&first"

* first photon alone: where the reset begins and where RST_H falls
if sweeping eq 0
  let rstrise = -1
  let rsthfall = -1
  meas tran rstrise when v(xrig.xchan.rst)=$half_l rise=1 td=$first
  meas tran rsthfall when v(xrig.xchan.rst_h)=$half_h fall=1 td=$first
  if (rstrise gt $first) & (rsthfall gt rstrise)
    let window_start = floor((rstrise - $first) / 0.25e-9) * 0.25e-9
    let window_stop = rsthfall + 5e-9 - $first
    let needed = floor((window_stop - window_start) / 0.25e-9 + 1e-3) + 1
    let start_ns = window_start * 1e9
    let rsth_ns = (rsthfall - $first) * 1e9
    echo "window_start_ns = $&start_ns"
    echo "window_needed = $&needed"
    echo "rst_h_fall_ns = $&rsth_ns"
  else
    echo "error: the first photon gives no reset"
  end
end

if sweeping gt 0

* second photon across the window
* Every pair must end armed and with one pulse for each firing before the next starts,
* and each firing must take the cathode 0.1 V under breakdown within 2.5 ns of its own
* avalanche. window_quench_ns times a firing held by the reset from RST_H falling as well,
* which is how long the sense takes once the reset lets go.
let fired_hi = v(fired) gt 0.5
let pulse_hi = v(pulse) gt $half_l
let n = length(fired_hi)
let later = time[1,n-1]
let fire_up = (fired_hi[1,n-1] - fired_hi[0,n-2]) gt 0.5
let pulse_up = (pulse_hi[1,n-1] - pulse_hi[0,n-2]) gt 0.5
let points = 0
let fired_points = 0
let held_points = 0
let failures = 0
let slow_quenches = 0
let worst_quench = 0
let slow_avalanches = 0
let worst_avalanche = 0
let held_judged = 0
let worst_charge = 0
let worst_sense = 0
let k = 0
while k < piece_pairs
  let from = $first + k * period - 2e-9
  let to = from + period
  let fires = floor(mean(fire_up and (later gt from) and (later le to)) * (n - 1) + 0.5)
  let pulses = floor(mean(pulse_up and (later gt from) and (later le to)) * (n - 1) + 0.5)
  let armed_end = -1
  meas tran armed_end find v(xrig.xchan.xcontrol.armed) at=$&to
  let failed = (fires ne pulses) | (fires lt 1) | (armed_end lt $half_l)
  let trial = (start_at + (piece_first + k) * 0.25e-9) * 1e9

  * the second firing of the pair, when there is one
  if fires gt 1.5
    let fired_points = fired_points + 1
    let t_first_open = -1
    let t_fire = -1
    let t_open = -1
    let t_quench = -1
    let rsth_at_fire = -1
    let t_release = -1
    let charge = -1
    meas tran t_first_open when v(fired)=0.5 fall=1 td=$&from
    if t_first_open gt from
      meas tran t_fire when v(fired)=0.5 rise=1 td=$&t_first_open
    end
    if t_fire gt from
      meas tran t_open when v(fired)=0.5 fall=1 td=$&t_fire
      meas tran rsth_at_fire find v(xrig.xchan.rst_h) at=$&t_fire
    end
    if (t_fire gt from) & (t_open gt t_fire)
      meas tran t_quench when v(cath)=$quench fall=1 td=$&t_fire
      meas tran charge integ @r.xrig.xspad.rs[i] from=$&t_fire to=$&t_open
    end
    if (t_quench gt t_fire) & (t_fire gt from)
      let avalanche_ns = (t_quench - t_fire) * 1e9
    else
      let avalanche_ns = 1e3
    end
    let quench_ns = avalanche_ns
    if rsth_at_fire gt $half_h
      meas tran t_release when v(xrig.xchan.rst_h)=$half_h fall=1 td=$&t_fire
      let quench_ns = 1e3
      if (t_release gt t_fire) & (t_quench gt t_fire)
        let quench_ns = 0
        if t_quench gt t_release
          let quench_ns = (t_quench - t_release) * 1e9
        end
      end
      if avalanche_ns lt 1e3
        let held_judged = held_judged + 1
      end
    end
    if avalanche_ns gt 2.5
      let slow_avalanches = slow_avalanches + 1
      echo "window point $&trial ns: cathode under breakdown $&avalanche_ns ns after its avalanche"
    end
    if avalanche_ns gt worst_avalanche
      let worst_avalanche = avalanche_ns
    end
    if quench_ns gt 2.5
      let slow_quenches = slow_quenches + 1
      echo "window point $&trial ns: cathode under breakdown $&quench_ns ns after the firing or its release"
    end
    if quench_ns gt worst_quench
      let worst_quench = quench_ns
    end
    if charge lt 0
      let charge = 1
    end
    if charge gt worst_charge
      let worst_charge = charge
    end

    * Sense delay of a photon held by the reset, from the later of RST_H falling and
    * the cathode falling through VDDH - 0.3 V, to DET_H rising.
    if rsth_at_fire gt $half_h
      let held_points = held_points + 1
      let sense_ns = 1e3
      let t_reference = -1
      let cath_at_release = -1
      let deth_at_reference = -1
      let t_deth = -1
      if t_release gt t_fire
        meas tran cath_at_release find v(cath) at=$&t_release
        if (cath_at_release gt 0) & (cath_at_release lt $sense_level)
          let t_reference = t_release
        else
          meas tran t_reference when v(cath)=$sense_level fall=1 td=$&t_release
        end
      end
      if t_reference gt from
        meas tran deth_at_reference find v(xrig.xchan.det_h) at=$&t_reference
        if (deth_at_reference gt -0.5) & (deth_at_reference lt $half_h)
          meas tran t_deth when v(xrig.xchan.det_h)=$half_h rise=1 td=$&t_reference
          if (t_deth gt t_reference) & (t_deth lt to)
            let sense_ns = (t_deth - t_reference) * 1e9
          end
        end
      end
      if sense_ns ge 1e3
        echo "window point $&trial ns: no sense delay for the held photon"
      end
      if sense_ns gt worst_sense
        let worst_sense = sense_ns
      end
    end
  end

  let points = points + 1
  let failures = failures + failed
  if failed eq 1
    echo "window point $&trial ns: $&fires firings, $&pulses pulses, armed at the end $&armed_end"
  end
  let k = k + 1
end
let span_from = (start_at + piece_first * 0.25e-9) * 1e9
let span_to = (start_at + (piece_first + piece_pairs - 1) * 0.25e-9) * 1e9
echo "piece from $&span_from ns to $&span_to ns after the first photon"
echo "window_points = $&points"
echo "window_fired = $&fired_points"
echo "window_held = $&held_points"
echo "window_failures = $&failures"
echo "window_slow_quenches = $&slow_quenches"
echo "window_slow_avalanches = $&slow_avalanches"
echo "window_held_judged = $&held_judged"
let worst_pc = worst_charge * 1e12
if fired_points gt 0
  echo "window_quench_ns = $&worst_quench"
  echo "avalanche_quench_ns = $&worst_avalanche"
  echo "held_charge_pc = $&worst_pc"
end
if held_points gt 0
  echo "sense_delay_held_ns = $&worst_sense"
end
end

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
