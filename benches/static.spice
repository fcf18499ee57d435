* Static thresholds: trip and release of the sense with the cathode walked at 0.25 mV/ns, whole channel
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice

.param t_en=12n t_en_off=100n t_probe_on=110n
.param t_down=120n t_slow_down=2000n t_up=2300n t_slow_up=1400n
.param v_start=0.08 v_end=0.58 v_bottom=0.9 v_return=0.35

* supplies and pins
Vh vddh 0 pwl(0 0 5n {vddh})
Vl vddl 0 pwl(0 0 5n {vdd})
Ven en 0 pwl(0 0 {t_en} 0 {t_en+0.1n} {vdd} {t_en_off} {vdd} {t_en_off+0.1n} 0)
Vcode code 0 0
Vtrig trig 0 0

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

* cathode walk
* The arming reset takes the zero, then EN falls so that no reset follows the trip.
* The cathode is walked at 0.25 mV/ns through both bands from a 1 Ohm source. At this
* rate the 30 ns of SX near the release adds under 8 mV of lag.
Vprobe probe 0 pwl(0 {vddh} {t_down} {vddh} {t_down+2n} {vddh-v_start}
+ {t_down+2n+t_slow_down} {vddh-v_end} {t_down+2n+t_slow_down+5n} {vddh-v_bottom}
+ {t_up} {vddh-v_bottom} {t_up+5n} {vddh-v_return} {t_up+5n+t_slow_up} {vddh})
Vprobe_on probe_on 0 pwl(0 0 {t_probe_on} 0 {t_probe_on+0.1n} 1)
Sprobe probe cath probe_on 0 probe_switch
.model probe_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* levels and times for the control section
Vpar_h par_h 0 {vddh}
Vpar_l par_l 0 {vdd}
Vpar_on par_on 0 {t_probe_on*1e9}
Vpar_off par_off 0 {(t_en_off-1n)*1e9}
Vpar_down par_down 0 {(t_down+2n)*1e9}
Vpar_low par_low 0 {(t_down+2n+t_slow_down)*1e9}
Vpar_up par_up 0 {(t_up+5n)*1e9}
Vpar_top par_top 0 {(t_up+5n+t_slow_up)*1e9}

.save v(cath) v(vddh) v(fired) v(pulse) v(xrig.xchan.det_h) v(xrig.xchan.rst_h)
+ v(xrig.xchan.rst) v(xrig.xchan.xcontrol.armed) v(xrig.xchan.irep) v(xrig.xchan.xsense.sg)
+ v(par_h) v(par_l) v(par_on) v(par_off) v(par_down) v(par_low) v(par_up) v(par_top)

.control
* A 1 ns ceiling through the walk, which moves the cathode by 0.25 mV a step.
tran 20p 3.71u 0 1n

let vh = v(par_h)[0]
let hh = vh / 2
let hl = v(par_l)[0] / 2
let ton = v(par_on)[0] * 1e-9
let tarmed = v(par_off)[0] * 1e-9
let tdown = v(par_down)[0] * 1e-9
let tlow = v(par_low)[0] * 1e-9
let tup = v(par_up)[0] * 1e-9
let ttop = v(par_top)[0] * 1e-9

* no reset and no avalanche while the source holds the cathode
let n = length(time)
let probing = time ge ton
let rsth_worst = vecmax(v(xrig.xchan.rst_h) * probing)
let fired_worst = vecmax(v(fired) * probing)
let clean = (rsth_worst lt hh) & (fired_worst lt 0.5)
if clean eq 0
  echo "error: RST_H reached $&rsth_worst V or the SPAD fired while the cathode was walked"
end

* armed before EN fell, and untripped where the slow walk starts
let armed_before = -1
meas tran armed_before find v(xrig.xchan.xcontrol.armed) at=$&tarmed
let deth_start = -1
meas tran deth_start find v(xrig.xchan.det_h) at=$&tdown
let ready = (armed_before gt hl) & (deth_start lt hh) & (deth_start gt -0.5)
if ready eq 0
  echo "error: the channel was not armed before EN fell, or the sense had tripped before the walk"
end

* trip on the way down
let t_trip = -1
meas tran t_trip when v(xrig.xchan.det_h)=$&hh rise=1 td=$&tdown
let tripped = (t_trip gt tdown) & (t_trip lt tlow)
if tripped eq 0
  echo "error: DET_H did not rise inside the slow walk down"
end

* release on the way back
let deth_low = -1
meas tran deth_low find v(xrig.xchan.det_h) at=$&tup
let t_release = -1
meas tran t_release when v(xrig.xchan.det_h)=$&hh fall=1 td=$&tup
let released = (deth_low gt hh) & (t_release gt tup) & (t_release lt ttop)
if released eq 0
  echo "error: DET_H was not high at the start of the slow walk back, or did not fall inside it"
end

let trip_ok = clean & ready & tripped
if trip_ok eq 1
  let v_trip = -1
  let vh_trip = -1
  meas tran v_trip find v(cath) at=$&t_trip
  meas tran vh_trip find v(vddh) at=$&t_trip
  if v_trip > 0
    let trip_mv = (vh_trip - v_trip) * 1e3
    echo "trip_mv = $&trip_mv"
  end
end
let release_ok = clean & ready & released
if release_ok eq 1
  let v_release = -1
  let vh_release = -1
  meas tran v_release find v(cath) at=$&t_release
  meas tran vh_release find v(vddh) at=$&t_release
  if v_release > 0
    let release_mv = (vh_release - v_release) * 1e3
    echo "release_mv = $&release_mv"
  end
end

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc

.end
