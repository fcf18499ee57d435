* Power: code 0, 10 Mcps for 1 us, 1.5 V excess bias at typical
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice

* supplies, and an ammeter for each hv block
Vh vddh 0 pwl(0 0 5n {vddh})
Vhq vddh vddhq 0
Vhs vddh vddhs 0
Vhr vddh vddhr 0
Vl vddl 0 pwl(0 0 5n {vdd})
Ven en 0 pwl(0 0 15n 0 15.1n {vdd})
Vcode code 0 0

* photons every 100 ns from 100 ns
Vtrig trig 0 pulse(0 {vdd} 100n 50p 50p 50p 100n 11)

Xrig vddhq vddhs vddhr vddl trig en code code code code pulse fired cath rig

.save v(vddh) v(vddl) v(fired) i(Vh) i(Vhq) i(Vhs) i(Vhr) i(Vl)
* Steps up to 200 ps between the edges: at tt the power came out within 0.01% of a run
* capped at 50 ps.
.tran 50p 1.1u 0 200p

* At fast the arming reset stopped on 'timestep too small' at the quench's NOR (QON);
* 0.3 fF on every node lets it through, as in the arming bench.
.option cshunt=3e-16

.control
run
* the window holds ten photons and their resets, from 95 ns to 1095 ns
let supply_h = v(vddh)[length(v(vddh)) - 1]
let supply_l = v(vddl)[length(v(vddl)) - 1]
meas tran charge_h integ i(Vh) from=95n to=1095n
meas tran charge_hq integ i(Vhq) from=95n to=1095n
meas tran charge_hs integ i(Vhs) from=95n to=1095n
meas tran charge_hr integ i(Vhr) from=95n to=1095n
meas tran charge_l integ i(Vl) from=95n to=1095n
let fired_hi = v(fired) gt 0.5
let n = length(fired_hi)
let counts = mean((fired_hi[1,n-1] - fired_hi[0,n-2]) gt 0.5) * (n - 1)
let avg_uw = -(charge_h * supply_h + charge_l * supply_l) / 1e-6 * 1e6
let quench_pc = charge_hq / counts * 1e12
let sense_pc = charge_hs / counts * 1e12
let reset_pc = charge_hr / counts * 1e12
let vddl_pc = -charge_l / counts * 1e12
echo "counts = $&counts"
echo "avg_uw = $&avg_uw"
echo "vddh_quench_pc = $&quench_pc"
echo "vddh_sense_pc = $&sense_pc"
echo "vddh_reset_pc = $&reset_pc"
echo "vddl_pc = $&vddl_pc"

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
