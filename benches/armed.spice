* Armed: the trip point after 20 us armed, whole channel
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice

.param t_en=12n t_pull=20.1u t_stop=20.13u

* supplies and pins
Vh vddh 0 pwl(0 0 5n {vddh})
Vl vddl 0 pwl(0 0 5n {vdd})
Ven en 0 pwl(0 0 {t_en} 0 {t_en+0.1n} {vdd})
Vcode code 0 0
Vtrig trig 0 0

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

* slow pull for the trip point, 22 uA into about 0.29 pF with the kick dummy
Ipull cath 0 pwl(0 0 {t_pull} 0 {t_pull+0.1n} 22u {t_pull+10n} 22u {t_pull+10.1n} 0)
Rpull cath 0 100meg

* Breakpoints every 1 ns through power-up and the arming reset, and every 0.1 ns
* through the pull and the trip. The start failed on 'timestep too small' at slow with
* 10 ns steps allowed there.
Vsettle settle 0 pulse(0 1 0 1n 1n 0 2n 150)
Rsettle settle 0 1meg
Vgrid grid 0 pwl(0 0 0.1n 1 0.2n 0) r=0 td={t_pull-20n}
Rgrid grid 0 1meg

Vpar_h par_h 0 {vddh}
Vpar_pull par_pull 0 {t_pull*1e9}

.save v(cath) v(xrig.xchan.det_h) v(xrig.xchan.rst) v(xrig.xchan.xcontrol.armed)
+ v(xrig.xchan.irep) v(xrig.xchan.xsense.sg) v(par_h) v(par_pull)

* At tt the arming reset stopped on 'timestep too small' at the quench's NOR (QON);
* 0.3 fF on every node lets it through, as in the arming bench.
.option cshunt=3e-16

.control
* Steps of up to 10 ns through the quiet wait. The cathode is read where DET_H trips,
* after the quench has started to pull it, so a 1 ns step there read the trip 33 mV
* high at fast.
tran 20p 20.13u 0 10n

let hh = v(par_h)[0] / 2
let tpull = v(par_pull)[0] * 1e-9
let tbefore = tpull - 1n

* armed through the whole wait
let n = length(time)
let armed_hi = v(xrig.xchan.xcontrol.armed) gt 0.5
let waiting = (time gt 200n) & (time lt tpull)
let disarmed = mean(waiting * (1 - armed_hi)) * n
let rst_hi = v(xrig.xchan.rst) gt 0.5
let resets = mean(waiting * rst_hi) * n
if (disarmed eq 0) & (resets eq 0)
  let sg_before = -1
  let irep_before = -1
  meas tran sg_before find v(xrig.xchan.xsense.sg) at=$&tbefore
  meas tran irep_before find v(xrig.xchan.irep) at=$&tbefore
  let drift_mv = (sg_before - irep_before) * 1e3
  echo "armed_zero_mv = $&drift_mv"
  let v_rest = -1
  meas tran v_rest find v(cath) at=$&tpull
  let t_trip = -1
  meas tran t_trip when v(xrig.xchan.det_h)=$&hh rise=1 td=$&tpull
  if t_trip > tpull
    let v_trip = -1
    meas tran v_trip find v(cath) at=$&t_trip
    if v_trip > 0
      let trip_armed_mv = (v_rest - v_trip) * 1e3
      echo "trip_armed_mv = $&trip_armed_mv"
    end
  end
else
  echo "error: the channel was not armed, or was reset, through the wait"
end
echo "steps = $&n"

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc

.end
