* Held charge with only VDDH up: VDDH ramped with VDDL and EN at 0 V, one photon
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice

.param t_ramp=2u photon={t_ramp+0.5u} window=40n t_stop={photon+window+10n}

* VDDH ramped from 0 V, VDDL and EN held at 0 V
Vh vddh 0 pwl(0 0 0.1u 0 {0.1u+t_ramp} {vddh})
Vl vddl 0 0
Ven en 0 0
Vcode code 0 0

* Both reset latches lean set at power-up, as in the power-on bench. The values are set
* while every supply is at 0 V, so they do not fight the reset's supply clear.
.ic v(xrig.xchan.xcontrol.q)=0.3 v(xrig.xchan.xcontrol.qb)=0
+ v(xrig.xchan.xreset.q)=0.3 v(xrig.xchan.xreset.qb)=0

* The trigger takes the corner's VDDL level, although the channel's VDDL is at 0 V.
Vtrig trig 0 pwl(0 0 {photon} 0 {photon+0.05n} {vdd} {photon+0.1n} {vdd} {photon+0.15n} 0)

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

Vpar_photon par_photon 0 {photon * 1e9}
Vpar_window par_window 0 {window * 1e9}

* steps of at most 1 ns through the ramp; the photon sets its own
.tran 0.1n {t_stop} 0 1n

.save v(fired) v(cath) v(vddh) v(xrig.xchan.rst_h) v(xrig.xchan.det_h) v(par_photon)
+ v(par_window) @r.xrig.xspad.rs[i]

.control
run
let photon = v(par_photon)[0] * 1e-9
let window = v(par_window)[0] * 1e-9
let from = photon - 1n
let to = photon + window

* The supply clear keeps RST_H low, so the reset PMOS is off. Where the sense has
* tripped during the ramp the quench holds the cathode under breakdown and the photon
* cannot fire; where it has not, the cathode is at VDDH and the load quenches the photon.
* Both are sound: the one photon may fire at most once, and its charge is bounded either way.
let cath_at_photon = -1
let rsth_at_photon = -1
let deth_at_photon = -1
let vddh_at_photon = -1
meas tran cath_at_photon find v(cath) at=$&from
meas tran rsth_at_photon find v(xrig.xchan.rst_h) at=$&from
meas tran deth_at_photon find v(xrig.xchan.det_h) at=$&from
meas tran vddh_at_photon find v(vddh) at=$&from
echo "at the photon: VDDH $&vddh_at_photon V, cathode $&cath_at_photon V, RST_H $&rsth_at_photon V, DET_H $&deth_at_photon V"
let up = vddh_at_photon gt 0.99 * v(vddh)[length(time) - 1]
if up eq 0
  echo "error: VDDH is not up at the photon"
end

* firings and the avalanche branch's charge in the photon's window
let n = length(time)
let later = time[1,n-1]
let fired_hi = v(fired) gt 0.5
let fire_up = (fired_hi[1,n-1] - fired_hi[0,n-2]) gt 0.5
let fires = floor(mean(fire_up and (later gt from) and (later le to)) * (n - 1) + 0.5)
let fires_outside = floor(mean(fire_up and ((later le from) or (later gt to))) * (n - 1) + 0.5)
let charge = 0
meas tran charge integ @r.xrig.xspad.rs[i] from=$&from to=$&to

if fires_outside gt 0
  echo "error: $&fires_outside firings outside the photon's window"
end
if (up eq 1) & (fires_outside eq 0)
  let held_pc = abs(charge) * 1e12
  echo "held_firings = $&fires"
  echo "held_supply_pc = $&held_pc"
end

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
