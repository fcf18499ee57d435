* Model: control figures of one armed reset, DONE to RST and W_RST
.param t_det=130n t_det_fall=132n t_stop=230n
.csparam half = {vdd/2}

* supplies
vvddl vddl 0 pwl(0 0 1n {vdd})
vvddh vddh 0 pwl(0 0 1n {vddh})
vvss vss 0 0

* EN through 1 kOhm, once the supply detector reads good
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 1k

* DET at its pin through 1 kOhm with 100 ps edges, once the arming reset is over; it
* falls inside the reset, as the sense clear makes it do
vdet det_src 0 pwl(0 0 {t_det} 0 {t_det+0.1n} {vdd} {t_det_fall} {vdd} {t_det_fall+0.1n} 0)
rdet det_src det 1k
cdet det 0 6f

* code 0 through 1 kOhm, and the mirror on the bench reference
rcode0 code0 vss 1k
rcode1 code1 vss 1k
rcode2 code2 vss 1k
rcode3 code3 vss 1k
iref iref 0 1u
rref iref 0 100meg
xrep irep irep vddh vddh sg13_hv_pmos w=2u l=0.5u ng=1

* devices under test, with DONE from the ramp
xramp det code0 code1 code2 code3 codeq0 codeq1 codeq2 codeq3 ilsb done iref vddl vss ramp
xmirror iref codeq0 codeq1 codeq2 codeq3 ilsb irep vddl vss mirror
cdone done 0 4f
xctl done det en good rst pulse vddl vss control
xsupply good vddh vddl vss supply

* loads: the reset block on RST with the cathode's 200 fF, and the counter bridge
crst rst 0 5f
xreset rst rst_h rstb_h cath vddh vddh vddl vss reset
ccath cath 0 200f
cpulse pulse 0 5f

.save v(rst) v(done) v(det)

* 100 ps steps at most: a 10 ps ceiling moved W_RST by 4 ps at 6.5 times the CPU
.tran 10p {t_stop} 0 100p

.control
run
let rst_before = 1
meas tran rst_before find v(rst) at=125n
let done_to_rst = -1
meas tran done_to_rst trig v(done) val=half rise=1 td=120n targ v(rst) val=half rise=1 td=120n
let w_rst = -1
meas tran w_rst trig v(rst) val=half rise=1 td=120n targ v(rst) val=half fall=1 td=120n
if rst_before gt half
  echo "error: the arming reset has not ended before DET"
else
  if (done_to_rst gt 0) & (w_rst gt 0)
    let done_to_rst_ns = done_to_rst * 1e9
    let w_rst_ns = w_rst * 1e9
    echo "done_to_rst_ns = $&done_to_rst_ns"
    echo "w_rst_ns = $&w_rst_ns"
  else
    echo "error: RST did not follow DONE, or did not fall"
  end
end

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
