* Tinquell hold-off testbench, ramp and mirror bank

* run settings, changed by the control section between runs
.param t1=1500n w1=2240n t2=1 w2=140n tc=1
.param c0=1 c1=0 c2=0 c3=0 e0=1 e1=0 e2=0 e3=0
.csparam vh = {vdd/2}

* supply ramp
vvddl vddl 0 pwl(0 0 10n 0 110n {vdd})
vvddh vddh 0 pwl(0 0 10n 0 110n {vddh})

* reference, 1 uA with 100 MOhm beside it
iref iref 0 pwl(0 0 10n 0 110n 1u)
rref iref 0 100meg

* replica load, as the sense block's diode-connected hv PMOS
vrep vddh vddh_rep 0
xrep irep irep vddh_rep vddh_rep sg13_hv_pmos w=2u l=0.5u ng=1

* DET through 1 kOhm with 100 ps edges, one pulse or two
vdet det_src 0 pwl(0 0 {t1} 0 {t1+0.1n} {vdd} {t1+w1} {vdd} {t1+w1+0.1n} 0
+ {t2} 0 {t2+0.1n} {vdd} {t2+w2} {vdd} {t2+w2+0.1n} 0)
rdet det_src det 1k

* CODE pins through 1 kOhm, set after the supply ramp and changed once at tc
vcode0 code0_src 0 pwl(0 0 300n 0 300.1n {vdd*c0} {tc} {vdd*c0} {tc+0.1n} {vdd*e0})
vcode1 code1_src 0 pwl(0 0 300n 0 300.1n {vdd*c1} {tc} {vdd*c1} {tc+0.1n} {vdd*e1})
vcode2 code2_src 0 pwl(0 0 300n 0 300.1n {vdd*c2} {tc} {vdd*c2} {tc+0.1n} {vdd*e2})
vcode3 code3_src 0 pwl(0 0 300n 0 300.1n {vdd*c3} {tc} {vdd*c3} {tc+0.1n} {vdd*e3})
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k

* device under test
xramp det code0 code1 code2 code3 codeq0 codeq1 codeq2 codeq3 ilsb done iref vddl 0 ramp
xmirror iref codeq0 codeq1 codeq2 codeq3 ilsb irep vddl 0 mirror

* DONE into the control's request gate
cdone done 0 5f

* The code 14 run stopped on 'timestep too small' as the ramp ended, at DET with no
* shunt (ff, 85 C, 1.32 V, VDDH 3.6 V) and at IREF with 0.3 fF on every node (fast).
* A 1 TOhm shunt beside the 0.3 fF lets both through, as in the arming bench.
.option rshunt=1e12 cshunt=3e-16

.control
save det done vrep#branch

* codes 1 to 15, one run each
let code15_ns = -1
* DET first rises at 1.5 us because the reference node of the mirror takes about 1 us after the
* supply ramp to settle within 0.1%.
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $n - 2*floor($n/2)
  let b1 = floor($n/2) - 2*floor($n/4)
  let b2 = floor($n/4) - 2*floor($n/8)
  let b3 = floor($n/8)
  let width = 1.4*1600e-9/$n
  let stop = 1500e-9 + width + 20e-9
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  alterparam e0 = $&b0
  alterparam e1 = $&b1
  alterparam e2 = $&b2
  alterparam e3 = $&b3
  alterparam w1 = $&width
  reset
  tran 1n $&stop
  let hold = -1
  let before = 1e3
  meas tran hold trig v(det) val=$&vh rise=1 targ v(done) val=$&vh rise=1
  meas tran before find v(done) at=1490e-9
  if hold > 0 and before < vh
    let hold_ns = hold*1e9
    echo "code{$n}_ns = $&hold_ns"
    if $n = 15
      let code15_ns = hold_ns
    end
  end
  if $n = 1
    let irep = -1
    meas tran irep avg vrep#branch from=1300e-9 to=1490e-9
    if irep > 0
      let irep_ua = irep*1e6
      echo "irep_ua = $&irep_ua"
    end
  end
  if $n = 15
    let fall = -1
    meas tran fall trig v(det) val=$&vh fall=1 targ v(done) val=$&vh fall=1
    if fall > 0
      let fall_ns = fall*1e9
      echo "done_fall_ns = $&fall_ns"
    end
  end
end

* code 15, second DET pulse after 2 ns low
alterparam w1 = 140e-9
alterparam t2 = 1642e-9
alterparam w2 = 140e-9
reset
tran 1n 1800e-9
let hold = -1
meas tran hold trig v(det) val=$&vh rise=2 targ v(done) val=$&vh rise=1 td=1642e-9
if hold > 0
  let hold_ns = hold*1e9
  echo "repeat_ns = $&hold_ns"
end
alterparam t2 = 1

* pins 1 to 0, then 1 to 15, in the middle of a code 1 ramp
alterparam w1 = 2240e-9
alterparam tc = 2300e-9
alterparam c0 = 1
alterparam c1 = 0
alterparam c2 = 0
alterparam c3 = 0
foreach final 0 15
  if $final = 15
    alterparam e0 = 1
    alterparam e1 = 1
    alterparam e2 = 1
    alterparam e3 = 1
  else
    alterparam e0 = 0
    alterparam e1 = 0
    alterparam e2 = 0
    alterparam e3 = 0
  end
  reset
  tran 1n 3760e-9
  let hold = -1
  meas tran hold trig v(det) val=$&vh rise=1 targ v(done) val=$&vh rise=1
  if hold > 0
    let hold_ns = hold*1e9
    if $final = 0
      echo "change_ns = $&hold_ns"
    else
      echo "change_nz_ns = $&hold_ns"
    end
  end
end
alterparam tc = 1

* code 0 latched by a first DET, then the pins go to code 15 and DET rises 50 ns later
alterparam c0 = 0
alterparam c1 = 0
alterparam c2 = 0
alterparam c3 = 0
alterparam e0 = 1
alterparam e1 = 1
alterparam e2 = 1
alterparam e3 = 1
alterparam w1 = 30e-9
alterparam tc = 1600e-9
alterparam t2 = 1650e-9
alterparam w2 = 150e-9
reset
tran 0.2n 1820e-9
let hold = -1
meas tran hold trig v(det) val=$&vh rise=2 targ v(done) val=$&vh rise=2
if hold > 0
  let hold_ns = hold*1e9
  echo "change_zero_ns = $&hold_ns"
  if code15_ns > 0
    let change_zero_pct = 100 * abs(hold_ns / code15_ns - 1)
    echo "change_zero_pct = $&change_zero_pct"
  end
end
alterparam tc = 1
alterparam t2 = 1
alterparam e0 = 0
alterparam e1 = 0
alterparam e2 = 0
alterparam e3 = 0

* code 0, fixed delay
alterparam c0 = 0
alterparam e0 = 0
alterparam w1 = 30e-9
reset
tran 0.2n 1550e-9
let hold = -1
meas tran hold trig v(det) val=$&vh rise=1 targ v(done) val=$&vh rise=1
if hold > 0
  let hold_ns = hold*1e9
  echo "code0_ns = $&hold_ns"
end

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
