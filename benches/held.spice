* Held charge with only VDDH up: reset latch set at power-up, VDDL at 0 V, one photon
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice

.param photon=20n

* VDDH up from the start, VDDL and EN held at 0 V
Vh vddh 0 {vddh}
Vl vddl 0 0
Ven en 0 0
Vcode code 0 0

* Worst power-up state: the latch set, so that RST_H is high and the reset PMOS on, the
* sense not tripped and the cathode up. The bench checks that the run starts there,
* since a failed operating point would drop these values.
.ic v(xrig.xchan.xreset.q)={vddh} v(xrig.xchan.xreset.qb)=0
+ v(xrig.xchan.det_h)=0 v(xrig.xchan.detb_h)={vddh} v(cath)={vddh}

* The trigger takes the corner's VDDL level, although the channel's VDDL is at 0 V.
Vtrig trig 0 pwl(0 0 {photon} 0 {photon+0.05n} {vdd} {photon+0.1n} {vdd} {photon+0.15n} 0)

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

Vphoton photon_ns 0 {photon * 1e9}

.save v(fired) v(cath) v(vddh) v(xrig.xchan.rst_h) v(photon_ns) @r.xrig.xspad.rs[i]
.tran 10p 60n

.control
run
let t0 = v(photon_ns)[0] * 1e-9
let rsth_start = v(xrig.xchan.rst_h)[0]
let cath_start = v(cath)[0]
echo "RST_H at the start $&rsth_start V, cathode $&cath_start V"
let supply_start = v(vddh)[0]
if (rsth_start lt supply_start / 2) | (cath_start lt supply_start - 0.2)
  echo "error: the run does not start with the latch set and the cathode up"
end
let fired_hi = v(fired) gt 0.5
let n = length(fired_hi)
let fires = floor(mean((fired_hi[1,n-1] - fired_hi[0,n-2]) gt 0.5) * (n - 1) + 0.5)
let t_fire = -1
let t_open = -1
let charge = -1
meas tran t_fire when v(fired)=0.5 rise=1
if t_fire gt 0
  meas tran t_open when v(fired)=0.5 fall=1 td=$&t_fire
end
* The bench SPAD has no latching current, so the few uA of the load PMOS can hold its
* switch closed just above breakdown. The charge is then taken to the end of the run.
let t_end = time[n-1]
let opened = t_open gt t_fire
if opened eq 0
  let t_open = t_end
end
if t_fire gt 0
  meas tran charge integ @r.xrig.xspad.rs[i] from=$&t_fire to=$&t_open
end
if fires eq 1
  echo "held_firings = $&fires"
else
  echo "error: $&fires firings, one photon"
end
if (fires eq 1) & (charge gt 0)
  let held_pc = charge * 1e12
  let open_ns = (t_open - t_fire) * 1e9
  echo "held_supply_pc = $&held_pc"
  echo "switch closed for $&open_ns ns, opened within the run $&opened"
end
.endc
.end
