* Drawn front end: quench time in the whole channel, first photon after EN rises
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice

.param photon=95n

* supplies and pins
Vh vddh 0 pwl(0 0 5n {vddh})
Vl vddl 0 pwl(0 0 5n {vdd})
Ven en 0 pwl(0 0 12n 0 12.1n {vdd})
Vcode code 0 0

* one photon after the arming reset, which lasts 20 ns or more
Vtrig trig 0 pwl(0 0 {photon} 0 {photon+0.05n} {vdd} {photon+0.1n} {vdd} {photon+0.15n} 0)

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

* levels for the control section
Vlevel_quench level_quench 0 {vddh - vex - 0.1}
Vlevel_l level_l 0 {vdd / 2}
Vphoton photon_ns 0 {photon * 1e9}

.save v(trig) v(fired) v(cath) v(level_quench) v(level_l) v(photon_ns)
* 100 ps steps at most; the edges of the photon and the quench set their own
.tran 10p 110n 0 100p

.control
run
let quench_level = v(level_quench)[0]
let half_l = v(level_l)[0]
let start = v(photon_ns)[0] * 1e-9 - 1n
let t_trig = -1
meas tran t_trig when v(trig)=$&half_l rise=1 td=$&start
let t_low = -1
meas tran t_low when v(cath)=$&quench_level fall=1 td=$&start
let fired_max = vecmax(v(fired))
echo "fired = $&fired_max"
if t_trig > 0
  if t_low > t_trig
    let quench_ns = (t_low - t_trig) * 1e9
    echo "quench_ns = $&quench_ns"
  end
end

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
