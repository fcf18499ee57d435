* Hold-off threshold servo: loop gain and start-up from a supply ramp
.csparam vdd_bench = {vdd}
.param t_ramp=10u

* supplies and reference at their DC values for the loop gain, ramped together for the
* start-up run
vvddl vddl 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vvddh vddh 0 dc {vddh} pwl(0 0 {t_ramp} {vddh})
iref iref 0 dc 1u pwl(0 0 {t_ramp} 1u)
rref iref 0 100meg

* replica load, as the sense block's diode-connected hv PMOS
xrep irep irep vddh vddh sg13_hv_pmos w=2u l=0.5u ng=1

* DET low, code 15, through 1 kOhm
rdet det 0 1k
rcode0 code0 vddl 1k
rcode1 code1 vddl 1k
rcode2 code2 vddl 1k
rcode3 code3 vddl 1k

* device under test, its loop broken at the OTA input by the ramp's own probe
xramp det code0 code1 code2 code3 codeq0 codeq1 codeq2 codeq3 ilsb done iref vddl 0 ramp
+ loop_ac=1
xmirror iref codeq0 codeq1 codeq2 codeq3 ilsb irep vddl 0 mirror
cdone done 0 5f

.control
save v(xramp.vm) v(xramp.vmo) v(xramp.hg)

* loop gain, T = -v(vm)/v(vmo) with the injection in series with the OTA input
* The injection sees the replica diode (about 1/gm, 100 kOhm) against the OTA's gate, so the
* voltage loop gain stands for the whole loop gain up to well past the crossover.
op
ac dec 40 1 10g
let loop = -v(xramp.vm)/v(xramp.vmo)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let dc_db = loop_db[0]
echo "servo_dc_gain_db = $&dc_db"
let f_cross = -1
meas ac f_cross when loop_db=0 fall=1
if f_cross > 0
  let phase_cross = -1000
  meas ac phase_cross find loop_deg at=$&f_cross
  let pm = 180 + phase_cross
  let f_mhz = f_cross/1e6
  echo "servo_crossover_mhz = $&f_mhz"
  echo "servo_pm_deg = $&pm"
  let f_180 = -1
  meas ac f_180 when loop_deg=-180 fall=1
  let gm = -1000
  if f_180 > 0
    meas ac gm find loop_db at=$&f_180
    let gm = -gm
  else
    * No phase crossing below 10 GHz: the margin is at least the loss at 10 GHz.
    let n_ac = length(loop_db)
    let gm = -loop_db[n_ac-1]
    echo "servo: the phase does not reach -180 degrees below 10 GHz"
  end
  echo "servo_gm_db = $&gm"
end

* start-up: HG from the supply ramp, within 3 mV of its final value
tran 1n 25u 0 2n
let n = length(time)
let hg_final = v(xramp.hg)[n-1]
let away = abs(v(xramp.hg) - hg_final) gt 3e-3
* negative where HG is already within 3 mV before the ramp ends
let settle_us = (vecmax(away*time) - 10e-6)*1e6
let final_hg = hg_final
echo "servo_hg_final_v = $&final_hg"
echo "servo_settle_us = $&settle_us"

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
