* Arming: the channel counts again after a lost set edge, EN toggled while stuck, and supply sags
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice
.csparam vdd_bench = {vdd}
.csparam vddh_bench = {vddh}

* At slow the arming reset after the VDDL sag stopped on 'timestep too small' at the
* quench's NOR while no node was moving, and at tt after the VDDH sag. A 1 TOhm shunt
* and 0.3 fF on every node let them through.
.option rshunt=1e12 cshunt=3e-16

* supplies
* Two VDDL dips start just after a photon's PULSE, so that the reset's set edge comes
* while VDDL is too low for it: 0.75 V for 30 ns, and 0.7 V for 40 ns with EN toggled
* inside once RST is up. GOOD stays high through both, so the channel is stuck until
* VDDL comes back. Then a slow VDDL sag to 0.6 V and a slow VDDH sag to 1.5 V while armed.
Vl vddl 0 pwl(0 0 100n {vdd} 601.2n {vdd} 602.2n 0.75 630n 0.75 635n {vdd}
+ 1001.2n {vdd} 1002.2n 0.7 1040n 0.7 1045n {vdd}
+ 1500n {vdd} 2500n 0.6 3000n 0.6 4000n {vdd})
Vh vddh 0 pwl(0 0 100n {vddh} 5000n {vddh} 6000n 1.5 6500n 1.5 7500n {vddh})
Vcode code 0 0
Ven en 0 pwl(0 0 150n 0 150.1n {vdd} 1015n {vdd} 1015.1n 0 1025n 0 1025.1n {vdd})

* photons: armed, before each dip, after each dip and after each sag
Vtrig trig 0 pwl(0 0
+ 400n 0 400.05n {vdd} 400.1n {vdd} 400.15n 0 600n 0 600.05n {vdd} 600.1n {vdd} 600.15n 0
+ 800n 0 800.05n {vdd} 800.1n {vdd} 800.15n 0 1000n 0 1000.05n {vdd} 1000.1n {vdd} 1000.15n 0
+ 1300n 0 1300.05n {vdd} 1300.1n {vdd} 1300.15n 0 4800n 0 4800.05n {vdd} 4800.1n {vdd} 4800.15n 0
+ 8000n 0 8000.05n {vdd} 8000.1n {vdd} 8000.15n 0)

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

.control
save v(trig) v(fired) v(pulse) v(en) v(vddl) v(vddh) v(xrig.xchan.good) v(xrig.xchan.rst)
+ v(xrig.xchan.rst_h)

* Steps of at most 1 ns through the sags; the photons and dips force their own.
tran 0.1n 8.2u 0 1n
let n = length(time)
let tt = time[1,n-1]
let pulse_up = (v(pulse)[1,n-1] ge vdd_bench/2) and (v(pulse)[0,n-2] lt vdd_bench/2)
let trig_up = (v(trig)[1,n-1] ge vdd_bench/2) and (v(trig)[0,n-2] lt vdd_bench/2)
let fired_up = (v(fired)[1,n-1] ge 0.5) and (v(fired)[0,n-2] lt 0.5)
let good_down = (v(xrig.xchan.good)[1,n-1] lt v(vddl)[1,n-1]/2)
+ and (v(xrig.xchan.good)[0,n-2] ge v(vddl)[0,n-2]/2)

* counts in each part, outside the sags, which run from 1.5 to 4 us and 5 to 7.5 us
set names = ( start lost en sag_vddl sag_vddh )
let froms = vector(5)
let tills = vector(5)
compose froms values 0 590e-9 990e-9 4000e-9 7500e-9
compose tills values 590e-9 990e-9 1490e-9 4990e-9 8200e-9
let k = 0
foreach part $names
  let inside = (tt ge froms[k]) and (tt lt tills[k])
  let photons = floor(mean(trig_up and inside)*(n-1) + 0.5)
  let fired = floor(mean(fired_up and inside)*(n-1) + 0.5)
  let pulses = floor(mean(pulse_up and inside)*(n-1) + 0.5)
  let miscounts = abs(pulses - photons)
  echo "{$part}_photons = $&photons"
  echo "{$part}_fired = $&fired"
  echo "{$part}_pulses = $&pulses"
  echo "{$part}_miscounts = $&miscounts"
  let k = k + 1
end

* pulses inside the sags, where no photon comes
let sags = ((tt ge 1500e-9) and (tt lt 4000e-9)) or ((tt ge 5000e-9) and (tt lt 7500e-9))
let sag_pulses = floor(mean(pulse_up and sags)*(n-1) + 0.5)
echo "sag_pulses = $&sag_pulses"

* GOOD stays high through the flat part of each dip, so that the channel is stuck there
let inside = (tt ge 603e-9) and (tt lt 629e-9)
let falls = floor(mean(good_down and inside)*(n-1) + 0.5)
echo "lost_good_falls = $&falls"
let inside = (tt ge 1003e-9) and (tt lt 1039e-9)
let falls = floor(mean(good_down and inside)*(n-1) + 0.5)
echo "en_good_falls = $&falls"

* GOOD falls in the VDDL sag, and the VDDL at which it does
let inside = (tt ge 1500e-9) and (tt lt 3000e-9)
let falls = floor(mean(good_down and inside)*(n-1) + 0.5)
echo "sag_vddl_good_falls = $&falls"
let t_fall = -1
meas tran t_fall when v(xrig.xchan.good)=0.5 fall=1 td=1500n
if t_fall > 0
  let v_fall = -1
  meas tran v_fall find v(vddl) at=$&t_fall
  if v_fall > 0
    echo "sag_vddl_good_v = $&v_fall"
  end
end
let inside = (tt ge 5000e-9) and (tt lt 6500e-9)
let falls = floor(mean(good_down and inside)*(n-1) + 0.5)
echo "sag_vddh_good_falls = $&falls"

* RST to RST_H after each dip's set edge: far longer than a normal set when the edge is lost
let half_h = vddh_bench/2
* RST to RST_H after each dip's set edge: far longer than a normal set when the edge is lost
set names = ( lost en )
compose froms values 600e-9 1000e-9
let k = 0
foreach part $names
  let from = froms[k]
  let t_rst = -1
  let t_set = -1
  meas tran t_rst when v(xrig.xchan.rst)=0.5 rise=1 td=$&from
  if t_rst > 0
    meas tran t_set when v(xrig.xchan.rst_h)=$&half_h rise=1 td=$&t_rst
  end
  if t_set > 0
    let delay = (t_set - t_rst)*1e9
    echo "{$part}_set_ns = $&delay"
    if k = 1
      let toggle = (1015e-9 - t_rst)*1e9
      echo "en_toggle_after_rst_ns = $&toggle"
    end
  else
    echo "arming: no set after the $part dip's RST edge"
  end
  let k = k + 1
end

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
