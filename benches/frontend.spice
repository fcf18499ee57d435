* Front end: the whole channel from EN, quench, reset, trip and release points, sense delay, zero, stress and a supply step
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice

.param t_en1=12n t_photon1=95n t_photon2=125n t_held=126n t_held_end=132n
* EN falls after both cycles of the held photon have ended, the second near 151 ns with
* slow transistors at 85 C and both supplies at their minimum.
.param t_en_off=170n t_probe_on=173n t_probe_fall=175n t_probe_rise=190n t_walk=405n
.param t_probe_off=1120n t_en2=1123n t_pull=1205n t_step=1235n t_photon3=1255n t_stop=1275n

* supplies, with the 5% VDDH step while armed
Vh vddh 0 pwl(0 0 5n {vddh} {t_step} {vddh} {t_step+1n} {vddh+0.165})
Vl vddl 0 pwl(0 0 5n {vdd})

* EN, armed twice, low around the release probe
Ven en 0 pwl(0 0 {t_en1} 0 {t_en1+0.1n} {vdd} {t_en_off} {vdd} {t_en_off+0.1n} 0
+ {t_en2} 0 {t_en2+0.1n} {vdd})
Vcode code 0 0

* photons: the first after EN, one held by the reset of the second, one after the step
* The held photon's trigger stays high while the cathode is below breakdown, so it
* fires as the reset lifts the cathode across breakdown.
Vtrig trig 0 pwl(0 0 {t_photon1} 0 {t_photon1+0.05n} {vdd} {t_photon1+0.1n} {vdd} {t_photon1+0.15n} 0
+ {t_photon2} 0 {t_photon2+0.05n} {vdd} {t_photon2+0.1n} {vdd} {t_photon2+0.15n} 0
+ {t_held} 0 {t_held+0.05n} {vdd} {t_held_end} {vdd} {t_held_end+0.05n} 0
+ {t_photon3} 0 {t_photon3+0.05n} {vdd} {t_photon3+0.1n} {vdd} {t_photon3+0.15n} 0)

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

* slow pull for the trip point, 22 uA into about 0.29 pF with the kick dummy
Ipull cath 0 pwl(0 0 {t_pull} 0 {t_pull+0.1n} 22u {t_pull+10n} 22u {t_pull+10.1n} 0)
Rpull cath 0 100meg

* release probe and sense delay
* With EN low there is no reset, so the cathode is walked down at 77 mV/ns from a
* 10 Ohm source that overrides the quench, and back. The last 0.3 V of the way back
* is walked at 1.5 mV/ns. The sense output swings 2 V on a few uA at the release, and
* a faster return would measure that lag instead of the threshold.
* A second walk down at 0.5 mV/ns then reads the trip point with the same zero, so that
* the first walk gives the sense delay from the cathode crossing it.
* The source is connected only while EN is low.
Vprobe probe 0 pwl(0 {vddh} {t_probe_fall} {vddh} {t_probe_fall+11.7n} {vddh-0.9}
+ {t_probe_rise} {vddh-0.9} {t_probe_rise+7.8n} {vddh-0.3} {t_probe_rise+207.8n} {vddh}
+ {t_walk} {vddh} {t_walk+3n} {vddh-0.15} {t_walk+703n} {vddh-0.5} {t_walk+708n} {vddh})
Vprobe_on probe_on 0 pwl(0 0 {t_probe_on} 0 {t_probe_on+0.1n} 1 {t_probe_off} 1 {t_probe_off+0.1n} 0)
Sprobe probe cath probe_on 0 probe_switch
.model probe_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* levels and times for the control section
Vpar_h par_h 0 {vddh}
Vpar_l par_l 0 {vdd}
Vpar_x par_x 0 {vex}
Vpar_en1 par_en1 0 {t_en1*1e9}
Vpar_t1 par_t1 0 {t_photon1*1e9}
Vpar_t2 par_t2 0 {t_photon2*1e9}
Vpar_en2 par_en2 0 {t_en2*1e9}
Vpar_pull par_pull 0 {t_pull*1e9}
Vpar_on par_on 0 {t_probe_on*1e9}
Vpar_probe par_probe 0 {t_probe_fall*1e9}
Vpar_rise par_rise 0 {t_probe_rise*1e9}
Vpar_slow par_slow 0 {(t_probe_rise+7.8n)*1e9}
Vpar_walk par_walk 0 {(t_walk+3n)*1e9}
Vpar_walk_end par_walk_end 0 {(t_walk+703n)*1e9}
Vpar_off par_off 0 {t_probe_off*1e9}
Vpar_step par_step 0 {t_step*1e9}
Vpar_t3 par_t3 0 {t_photon3*1e9}

* nodes of every hv device, from python3 -m tinquell.stress --deck benches/frontend.spice --nodes
.save v(cath) v(vddh) v(vddl) v(xrig.xchan.det_h) v(xrig.xchan.detb_h) v(xrig.xchan.good)
+ v(xrig.xchan.irep) v(xrig.xchan.rst_h) v(xrig.xchan.rstb_h) v(xrig.xchan.xmirror.k2)
+ v(xrig.xchan.xquench.normid) v(xrig.xchan.xquench.qon) v(xrig.xchan.xquench.qstop)
+ v(xrig.xchan.xreset.dumg) v(xrig.xchan.xreset.hd1) v(xrig.xchan.xreset.hd2)
+ v(xrig.xchan.xreset.hmid) v(xrig.xchan.xreset.lcmid) v(xrig.xchan.xreset.lsq)
+ v(xrig.xchan.xreset.pd1) v(xrig.xchan.xreset.pd2) v(xrig.xchan.xreset.pgate)
+ v(xrig.xchan.xreset.phold) v(xrig.xchan.xreset.q) v(xrig.xchan.xreset.qb)
+ v(xrig.xchan.xreset.qbmid) v(xrig.xchan.xreset.qmid) v(xrig.xchan.xreset.resb)
+ v(xrig.xchan.xreset.resk) v(xrig.xchan.xreset.resp) v(xrig.xchan.xreset.rstn1)
+ v(xrig.xchan.xreset.setb) v(xrig.xchan.xreset.setk) v(xrig.xchan.xreset.setp)
+ v(xrig.xchan.xreset.vlow) v(xrig.xchan.xsense.azb) v(xrig.xchan.xsense.azmid)
+ v(xrig.xchan.xsense.cathb) v(xrig.xchan.xsense.cathok) v(xrig.xchan.xsense.clr)
+ v(xrig.xchan.xsense.keep) v(xrig.xchan.xsense.keepmid) v(xrig.xchan.xsense.lvb)
+ v(xrig.xchan.xsense.lvt) v(xrig.xchan.xsense.sg) v(xrig.xchan.xsense.sx)
+ v(xrig.xchan.xsense.sxc) v(xrig.xchan.xsense.vbn) v(xrig.xchan.xsense.zero)
+ v(xrig.xchan.xsense.zsrc) v(xrig.xchan.xsupply.ah) v(xrig.xchan.xsupply.al)
+ v(xrig.xchan.xsupply.ok) v(xrig.xchan.xsupply.rh) v(xrig.xchan.xsupply.rs)
+ v(xrig.xchan.xsupply.taph) v(xrig.xchan.xsupply.tapl)
.save v(trig) v(fired) v(pulse) v(cath) v(vddh) v(probe_on)
+ v(xrig.xchan.rst) v(xrig.xchan.rst_h) v(xrig.xchan.det) v(xrig.xchan.det_h)
+ v(xrig.xchan.irep) v(xrig.xchan.xsense.sg) v(xrig.xchan.xsense.zero) v(xrig.xchan.xcontrol.armed)
+ v(par_h) v(par_l) v(par_x) v(par_en1) v(par_t1) v(par_t2) v(par_en2) v(par_pull)
+ v(par_on) v(par_probe) v(par_rise) v(par_slow) v(par_walk) v(par_walk_end) v(par_off)
+ v(par_step) v(par_t3)

.control
set wr_singlescale
set wr_vecnames

* Steps up to 100 ps between the edges: at fast on the extracted blocks every figure
* came out within 0.7 mV and 3 ps of a run capped at 20 ps, in 55% of its time.
tran 20p 1275n 0 100p

* every hv node for the stress post, which judges only the first photon and its reset
wrdata stress.txt v(cath) v(vddh) v(vddl) v(xrig.xchan.det_h) v(xrig.xchan.detb_h)
+ v(xrig.xchan.good) v(xrig.xchan.irep) v(xrig.xchan.rst_h) v(xrig.xchan.rstb_h)
+ v(xrig.xchan.xmirror.k2) v(xrig.xchan.xquench.normid) v(xrig.xchan.xquench.qon)
+ v(xrig.xchan.xquench.qstop) v(xrig.xchan.xreset.dumg) v(xrig.xchan.xreset.hd1)
+ v(xrig.xchan.xreset.hd2) v(xrig.xchan.xreset.hmid) v(xrig.xchan.xreset.lcmid)
+ v(xrig.xchan.xreset.lsq) v(xrig.xchan.xreset.pd1) v(xrig.xchan.xreset.pd2)
+ v(xrig.xchan.xreset.pgate) v(xrig.xchan.xreset.phold) v(xrig.xchan.xreset.q)
+ v(xrig.xchan.xreset.qb) v(xrig.xchan.xreset.qbmid) v(xrig.xchan.xreset.qmid)
+ v(xrig.xchan.xreset.resb) v(xrig.xchan.xreset.resk) v(xrig.xchan.xreset.resp)
+ v(xrig.xchan.xreset.rstn1) v(xrig.xchan.xreset.setb) v(xrig.xchan.xreset.setk)
+ v(xrig.xchan.xreset.setp) v(xrig.xchan.xreset.vlow) v(xrig.xchan.xsense.azb)
+ v(xrig.xchan.xsense.azmid) v(xrig.xchan.xsense.cathb) v(xrig.xchan.xsense.cathok)
+ v(xrig.xchan.xsense.clr) v(xrig.xchan.xsense.keep) v(xrig.xchan.xsense.keepmid)
+ v(xrig.xchan.xsense.lvb) v(xrig.xchan.xsense.lvt) v(xrig.xchan.xsense.sg)
+ v(xrig.xchan.xsense.sx) v(xrig.xchan.xsense.sxc) v(xrig.xchan.xsense.vbn)
+ v(xrig.xchan.xsense.zero) v(xrig.xchan.xsense.zsrc) v(xrig.xchan.xsupply.ah)
+ v(xrig.xchan.xsupply.al) v(xrig.xchan.xsupply.ok) v(xrig.xchan.xsupply.rh)
+ v(xrig.xchan.xsupply.rs) v(xrig.xchan.xsupply.taph) v(xrig.xchan.xsupply.tapl)

let vh = v(par_h)[0]
let vl = v(par_l)[0]
let vx = v(par_x)[0]
let hh = vh / 2
let hl = vl / 2
let t1 = v(par_t1)[0] * 1e-9
let t2 = v(par_t2)[0] * 1e-9
let ten2 = v(par_en2)[0] * 1e-9
let tpull = v(par_pull)[0] * 1e-9
let tprobe = v(par_probe)[0] * 1e-9
let trise = v(par_rise)[0] * 1e-9
let tstep = v(par_step)[0] * 1e-9
let t3 = v(par_t3)[0] * 1e-9
let tbefore = t1 - 1n
let lquench = vh - vx - 0.1
let lreset = vh - 0.1 * vx

* first photon after EN, which must find the channel armed and out of reset
let armed_at_photon = -1
meas tran armed_at_photon find v(xrig.xchan.xcontrol.armed) at=$&tbefore
let rst_at_photon = -1
meas tran rst_at_photon find v(xrig.xchan.rst) at=$&tbefore
let ready = (armed_at_photon gt hl) & (rst_at_photon lt hl) & (rst_at_photon gt -0.5)
if ready eq 0
  echo "error: the channel is not armed or still in reset before the first photon"
end

let t_trig_mid = -1
meas tran t_trig_mid when v(trig)=$&hl rise=1 td=$&tbefore
let t_quench = -1
meas tran t_quench when v(cath)=$&lquench fall=1 td=$&t1
let t_rst_rise = -1
meas tran t_rst_rise when v(xrig.xchan.rst)=$&hl rise=1 td=$&t1
let t_reset = -1
let t_rsth_rise = -1
let t_rst_fall = -1
let t_rsth_fall = -1
if t_rst_rise > 0
  meas tran t_reset when v(cath)=$&lreset rise=1 td=$&t_rst_rise
  meas tran t_rsth_rise when v(xrig.xchan.rst_h)=$&hh rise=1 td=$&t_rst_rise
  meas tran t_rst_fall when v(xrig.xchan.rst)=$&hl fall=1 td=$&t_rst_rise
end
if t_rst_fall > 0
  meas tran t_rsth_fall when v(xrig.xchan.rst_h)=$&hh fall=1 td=$&t_rst_fall
end

if ready eq 1
  if t_trig_mid > 0
    if t_quench > t_trig_mid
      let quench_ns = (t_quench - t_trig_mid) * 1e9
      echo "quench_ns = $&quench_ns"
    end
  end
  if t_rst_rise > 0
    if t_reset > t_rst_rise
      let reset_ns = (t_reset - t_rst_rise) * 1e9
      echo "reset_ns = $&reset_ns"
    end
    if t_rsth_rise > t_rst_rise
      let rsth_rise_ns = (t_rsth_rise - t_rst_rise) * 1e9
      echo "rsth_rise_ns = $&rsth_rise_ns"
    end
  end
  if t_rst_fall > 0
    if t_rsth_fall > t_rst_fall
      let rsth_fall_ns = (t_rsth_fall - t_rst_fall) * 1e9
      echo "rsth_fall_ns = $&rsth_fall_ns"
    end
  end
end

* trip point, the first pull after EN rose again
let v_pull_rest = -1
meas tran v_pull_rest find v(cath) at=$&tpull
let t_pull_trip = -1
meas tran t_pull_trip when v(xrig.xchan.det_h)=$&hh rise=1 td=$&tpull
let t_slope = tpull + 1n
let v_slope = -1
meas tran v_slope find v(cath) at=$&t_slope
if t_pull_trip > tpull
  let v_pull_trip = -1
  meas tran v_pull_trip find v(cath) at=$&t_pull_trip
  if v_pull_trip > 0
    let trip_mv = (v_pull_rest - v_pull_trip) * 1e3
    echo "trip_mv = $&trip_mv"
    let pull_mv_ns = (v_pull_rest - v_slope) * 1e3
    echo "pull_mv_ns = $&pull_mv_ns"
  end
end

* release probe, EN low, cathode walked down and back
* The source would hold a latched SPAD or fight a reset, so the probe counts only with
* RST_H and FIRED low throughout and each edge inside its own part of the walk.
let ton = v(par_on)[0] * 1e-9
let toff = v(par_off)[0] * 1e-9
let tslow = v(par_slow)[0] * 1e-9
let n = length(time)
let probing = (time ge ton) & (time le toff)
let later_all = time[1,n-1]
let tdown_walk = v(par_walk)[0] * 1e-9 - 3n
let probe_rsth = vecmax(v(xrig.xchan.rst_h) * probing)
let probe_fired = vecmax(v(fired) * probing)
let probe_clean = (probe_rsth lt hh) & (probe_fired lt 0.5)
if probe_clean eq 0
  echo "release probe failed: RST_H reached $&probe_rsth V or FIRED $&probe_fired V while it was connected"
end
let v_probe_rest = -1
meas tran v_probe_rest find v(cath) at=$&tprobe
let t_open_trip = -1
meas tran t_open_trip when v(xrig.xchan.det_h)=$&hh rise=1 td=$&tprobe
let t_release = -1
meas tran t_release when v(xrig.xchan.det_h)=$&hh fall=1 td=$&trise
let open_inside = (t_open_trip gt tprobe) & (t_open_trip lt trise)
let release_inside = (t_release gt tslow) & (t_release lt toff)
if open_inside eq 0
  echo "release probe failed: DET_H did not rise on its walk down"
end
if release_inside eq 0
  echo "release probe failed: DET_H did not fall on the slow part of its walk back"
end
let open_ok = probe_clean & open_inside
let release_ok = probe_clean & release_inside
if open_ok eq 1
  let v_open_trip = -1
  meas tran v_open_trip find v(cath) at=$&t_open_trip
  if v_open_trip > 0
    let trip_open_mv = (v_probe_rest - v_open_trip) * 1e3
    echo "trip_open_mv = $&trip_open_mv"
  end
end
if release_ok eq 1
  let v_release = -1
  meas tran v_release find v(cath) at=$&t_release
  let v_supply = -1
  meas tran v_supply find v(vddh) at=$&t_release
  if v_release > 0
    let release_mv = (v_supply - v_release) * 1e3
    echo "release_mv = $&release_mv"
  end
end

* trip point on the slow walk, and the sense delay on the 77 mV/ns walk before it
let twalk = v(par_walk)[0] * 1e-9
let twalk_end = v(par_walk_end)[0] * 1e-9
let t_slow_trip = -1
meas tran t_slow_trip when v(xrig.xchan.det_h)=$&hh rise=1 td=$&twalk
let slow_inside = probe_clean & (t_slow_trip gt twalk) & (t_slow_trip lt twalk_end)
let walking = (later_all ge tprobe) & (later_all le toff)
let deth_hi = v(xrig.xchan.det_h) gt hh
let deth_rises = (deth_hi[1,n-1] - deth_hi[0,n-2]) gt 0.5
let walk_trips = floor(mean(deth_rises * walking) * (n - 1) + 0.5)
echo "sense_delay_trips = $&walk_trips"
if slow_inside eq 0
  echo "sense delay failed: DET_H did not rise on the slow walk down"
end
if slow_inside eq 1
  let v_slow_trip = -1
  meas tran v_slow_trip find v(cath) at=$&t_slow_trip
  let v_walk_rest = -1
  meas tran v_walk_rest find v(cath) at=$&tdown_walk
  let walk_ok = (v_slow_trip gt 0) & (v_walk_rest gt 0)
  if walk_ok eq 1
    let trip_slow_mv = (v_walk_rest - v_slow_trip) * 1e3
    echo "trip_slow_mv = $&trip_slow_mv"
    if open_ok eq 1
      let v_cross = v_probe_rest - (v_walk_rest - v_slow_trip)
      let t_cross = -1
      meas tran t_cross when v(cath)=$&v_cross fall=1 td=$&tprobe
      if t_cross > tprobe
        let sense_delay_ns = (t_open_trip - t_cross) * 1e9
        echo "sense_delay_ns = $&sense_delay_ns"
      end
    end
  end
end

* zero error at the end of every reset, with the switch still closed
let ten1 = v(par_en1)[0] * 1e-9
let rsth_hi = v(xrig.xchan.rst_h) gt hh
let after_en = time[1,n-1] gt ten1
let resets = mean(((rsth_hi[0,n-2] - rsth_hi[1,n-1]) gt 0.5) * after_en) * (n - 1)
let before_en = mean(((rsth_hi[0,n-2] - rsth_hi[1,n-1]) gt 0.5) * (1 - after_en)) * (n - 1)
let skip = floor(before_en + 0.5)
let resets = floor(resets + 0.5)
echo "zero_resets = $&resets"
let zero_mv = 0
let zero_node_mv = 0
let k = 1
while k <= resets
  let t_end = -1
  let edge = k + skip
  meas tran t_end when v(xrig.xchan.rst_h)=$&hh fall=$&edge
  if t_end > 0
    let sg_end = -1
    let irep_end = -1
    let zero_end = -1
    meas tran sg_end find v(xrig.xchan.xsense.sg) at=$&t_end
    meas tran irep_end find v(xrig.xchan.irep) at=$&t_end
    meas tran zero_end find v(xrig.xchan.xsense.zero) at=$&t_end
    let error_mv = abs(sg_end - irep_end) * 1e3
    let node_mv = abs(sg_end - zero_end) * 1e3
    echo "reset $&k ends at $&t_end: SG - replica $&error_mv mV, SG - zero node $&node_mv mV"
    if error_mv > zero_mv
      let zero_mv = error_mv
    end
    if node_mv > zero_node_mv
      let zero_node_mv = node_mv
    end
  else
    let zero_mv = 1e3
  end
  let k = k + 1
end
if resets > 0
  echo "zero_mv = $&zero_mv"
  echo "zero_node_mv = $&zero_node_mv"
end

* the held photon, fired while RST_H was high
let fired_hi = v(fired) gt 0.5
let fires = (fired_hi[1,n-1] - fired_hi[0,n-2]) gt 0.5
let held = mean(fires * rsth_hi[1,n-1]) * (n - 1)
echo "held_photons = $&held"

* supply step with no photon, then a photon after it
let pulse_hi = v(pulse) gt hl
let pulse_rises = (pulse_hi[1,n-1] - pulse_hi[0,n-2]) gt 0.5
let later = time[1,n-1]
let in_step = (later ge tstep) & (later lt t3)
let in_photon = later ge t3
let step_pulses = floor(mean(pulse_rises * in_step) * (n - 1) + 0.5)
let step_firings = floor(mean(fires * in_step) * (n - 1) + 0.5)
let step_photon_pulses = floor(mean(pulse_rises * in_photon) * (n - 1) + 0.5)
let step_photon_firings = floor(mean(fires * in_photon) * (n - 1) + 0.5)
if step_firings eq 0
  echo "step_pulses = $&step_pulses"
else
  echo "error: the SPAD fired during the supply step"
end
if step_photon_firings eq 1
  echo "step_photon_pulses = $&step_photon_pulses"
else
  echo "error: $&step_photon_firings firings after the supply step, expected 1"
end

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc

.end
