* Supply detector: static trip levels, hysteresis and current
.csparam vdd_bench = {vdd}
.csparam vddh_bench = {vddh}

vvddl vddl 0 {vdd}
vvddh vddh 0 {vddh}

xsupply good vddh vddl 0 supply
cgood good 0 5f

.control
save v(good) v(vddl) v(vddh) vvddl#branch vvddh#branch

* static current with both supplies up
op
let power_uw = -(vvddl#branch*vdd_bench + vvddh#branch*vddh_bench)*1e6
echo "supply_power_uw = $&power_uw"

* Each sweep starts from the solution of the step before it, so the up and down sweeps
* find the two sides of the hysteresis. Results pass between analyses as shell variables,
* since each analysis starts a new plot. Under 0.3 V of VDDL no gate works.
dc vvddl 0.3 1.4 0.002
let up = v(good) gt v(vddl)/2
let n = length(up)
let rises = (up[1,n-1] - up[0,n-2]) gt 0.5
let falls = (up[0,n-2] - up[1,n-1]) gt 0.5
let lowest = v(vddl)[1,n-1]
let edges_l = mean(rises + falls)*(n-1)
set edges_l = $&edges_l
if edges_l = 1
  let k = 0
  while rises[k] = 0
    let k = k + 1
  end
  let vddl_rise = lowest[k]
  echo "vddl_rise_v = $&vddl_rise"
  set vddl_rise = $&vddl_rise
else
  echo "supply: GOOD changes $&edges_l times on the VDDL sweep up"
end
dc vvddl 1.4 0.3 -0.002
let up = v(good) gt v(vddl)/2
let n = length(up)
let falls = (up[0,n-2] - up[1,n-1]) gt 0.5
let rises = (up[1,n-1] - up[0,n-2]) gt 0.5
let lowest = v(vddl)[1,n-1]
if mean(rises + falls)*(n-1) = 1
  let k = 0
  while falls[k] = 0
    let k = k + 1
  end
  let vddl_fall = lowest[k]
  echo "vddl_fall_v = $&vddl_fall"
  if $edges_l = 1
    let hyst_l = ($vddl_rise - vddl_fall)*1e3
    echo "vddl_hysteresis_mv = $&hyst_l"
  end
else
  echo "supply: GOOD changes more than once on the VDDL sweep down"
end

dc vvddh 0 3.8 0.005
let up = v(good) gt vdd_bench/2
let n = length(up)
let rises = (up[1,n-1] - up[0,n-2]) gt 0.5
let falls = (up[0,n-2] - up[1,n-1]) gt 0.5
let highest = v(vddh)[1,n-1]
let edges_h = mean(rises + falls)*(n-1)
set edges_h = $&edges_h
if edges_h = 1
  let k = 0
  while rises[k] = 0
    let k = k + 1
  end
  let vddh_rise = highest[k]
  echo "vddh_rise_v = $&vddh_rise"
  set vddh_rise = $&vddh_rise
else
  echo "supply: GOOD changes $&edges_h times on the VDDH sweep up"
end
dc vvddh 3.8 0 -0.005
let up = v(good) gt vdd_bench/2
let n = length(up)
let falls = (up[0,n-2] - up[1,n-1]) gt 0.5
let rises = (up[1,n-1] - up[0,n-2]) gt 0.5
let highest = v(vddh)[1,n-1]
if mean(rises + falls)*(n-1) = 1
  let k = 0
  while falls[k] = 0
    let k = k + 1
  end
  let vddh_fall = highest[k]
  echo "vddh_fall_v = $&vddh_fall"
  if $edges_h = 1
    let hyst_h = ($vddh_rise - vddh_fall)*1e3
    echo "vddh_hysteresis_mv = $&hyst_h"
  end
else
  echo "supply: GOOD changes more than once on the VDDH sweep down"
end

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
