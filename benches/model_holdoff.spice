* Model: code-0 delay of the ramp, DET to DONE
.param t_det=60n w_det=30n t_stop=100n
.csparam half = {vdd/2}

* supplies and reference
vvddl vddl 0 pwl(0 0 10n {vdd})
vvddh vddh 0 pwl(0 0 10n {vddh})
iref iref 0 pwl(0 0 10n 1u)
rref iref 0 100meg

* replica load, as the sense block's diode-connected hv PMOS
xrep irep irep vddh vddh sg13_hv_pmos w=2u l=0.5u ng=1

* DET through 1 kOhm with 100 ps edges, code 0 on the pins
vdet det_src 0 pwl(0 0 {t_det} 0 {t_det+0.1n} {vdd} {t_det+w_det} {vdd} {t_det+w_det+0.1n} 0)
rdet det_src det 1k
cdet det 0 6f
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k

* device under test, DONE loaded by the control's request gate
xramp det code0 code1 code2 code3 codeq0 codeq1 codeq2 codeq3 ilsb done iref vddl 0 ramp
xmirror iref codeq0 codeq1 codeq2 codeq3 ilsb irep vddl 0 mirror
cdone done 0 5f

.save v(det) v(done)
.tran 20p {t_stop}

.control
run
let before = -1
meas tran before find v(done) at=55n
let delay = -1
meas tran delay trig v(det) val=half rise=1 targ v(done) val=half rise=1
if (delay gt 0) & (before lt half) & (before gt -0.5)
  let code0_ns = delay * 1e9
  echo "code0_ns = $&code0_ns"
else
  echo "error: DONE was high before DET, or did not follow it"
end

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
