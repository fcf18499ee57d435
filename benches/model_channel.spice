* Model: the whole channel at code 0, two photons at one spacing
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice

.param first=95n spacing=5n
.param stop={first+spacing+20n}

* supplies and pins
Vh vddh 0 pwl(0 0 5n {vddh})
Vl vddl 0 pwl(0 0 5n {vdd})
Ven en 0 pwl(0 0 15n 0 15.1n {vdd})
Vcode code 0 0

* two photons, with the edges of the channel bench
Vtrig trig 0 pwl(0 0 {first} 0 {first+0.05n} {vdd} {first+0.1n} {vdd} {first+0.15n} 0
+ {first+spacing} 0 {first+spacing+0.05n} {vdd} {first+spacing+0.1n} {vdd} {first+spacing+0.15n} 0)

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig
Vpar_l par_l 0 {vdd}

.save v(fired) v(pulse) v(par_l)
.tran 100p {stop}

.control
run
let half_l = v(par_l)[0] / 2
let n = length(time)
let fired_hi = v(fired) gt 0.5
let pulse_hi = v(pulse) gt half_l
let fires = floor(mean((fired_hi[1,n-1] - fired_hi[0,n-2]) gt 0.5) * (n - 1) + 0.5)
let pulses = floor(mean((pulse_hi[1,n-1] - pulse_hi[0,n-2]) gt 0.5) * (n - 1) + 0.5)
echo "firings = $&fires"
echo "pulses = $&pulses"
let end_ns = time[n-1] * 1e9
echo "end_ns = $&end_ns"

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
