Tinquell front end with the SPAD bench model

.include $ROOT/benches/spad.spice

.param t_init=10n w_init=20n t_trig=50n t_rst=54n w_rst=2.5n t_slow=66n

* supplies
VVDDH VDDH 0 PWL(0 0 5n {vddh})
VVDDL VDDL 0 PWL(0 0 5n {vdd})
VVSS VSS 0 0

* front end
XQ CATH DETB_H RST_H VDDL VDDH VSS quench
XS CATH RST_H RSTB_H IREP DET_H DETB_H DET VDDH VDDL VSS sense
XR RST RST_H RSTB_H CATH VDDH VDDL VSS reset

* mirror branch stand-in
IIREP IREP 0 1u
RIREP IREP 0 100meg

* next-stage load on DET
CDET DET 0 10f

* SPAD and anode bias
XSPAD CATH ANODE TRIG FIRED spad
VANODE ANODE_SRC 0 {vddh-10-vex}
RANODE ANODE_SRC ANODE 10

* trigger
VTRIG TRIG 0 PWL(0 0 {t_trig} 0 {t_trig+100p} 1.2 {t_trig+600p} 1.2 {t_trig+700p} 0)

* slow cathode pull for the static trip point, 77 mV/ns on the cathode
ISLOW CATH 0 PWL(0 0 {t_slow} 0 {t_slow+100p} 20u {t_slow+10n} 20u {t_slow+10.1n} 0)

* reset command, an initial pulse for the first zero and one after the quench
VRST RST_SRC 0 PWL(0 0 {t_init} 0 {t_init+100p} {vdd} {t_init+w_init} {vdd}
+ {t_init+w_init+100p} 0 {t_rst} 0 {t_rst+100p} {vdd} {t_rst+w_rst} {vdd} {t_rst+w_rst+100p} 0)
RRST RST_SRC RST 1k

* corner values for the measurements
VPVDDH PAR_VDDH 0 {vddh}
VPVDD PAR_VDD 0 {vdd}
VPVEX PAR_VEX 0 {vex}
VPTTRIG PAR_TTRIG 0 {t_trig*1e9}
VPTRST PAR_TRST 0 {t_rst*1e9}
VPTSLOW PAR_TSLOW 0 {t_slow*1e9}

.save v(cath) v(det) v(det_h) v(detb_h) v(fired) v(irep) v(rst) v(rst_h) v(rstb_h) v(trig)
+ v(vddh) v(vddl) v(vss) v(xq.normid) v(xq.qon) v(xr.hd1) v(xr.hd2) v(xr.pd1) v(xr.pd2)
+ v(xr.pgate) v(xr.phold) v(xr.q) v(xr.qb) v(xr.qbmid) v(xr.qmid) v(xr.resb) v(xr.resp)
+ v(xr.setb) v(xr.setp) v(xs.azb) v(xs.azmid) v(xs.cathb) v(xs.cathok) v(xs.clr) v(xs.lvb)
+ v(xs.lvt) v(xs.sg) v(xs.sx) v(xs.vbn)
+ v(par_vddh) v(par_vdd) v(par_vex) v(par_ttrig) v(par_trst) v(par_tslow)

.control
tran 10p 76n

let vh = v(par_vddh)[0]
let vl = v(par_vdd)[0]
let vx = v(par_vex)[0]
let ttrig = v(par_ttrig)[0] * 1e-9
let trst = v(par_trst)[0] * 1e-9
let tslow = v(par_tslow)[0] * 1e-9
let hh = vh / 2
let hl = vl / 2
let lquench = vh - vx - 0.1
let lreset = vh - 0.1 * vx
let lrecharge = vh - vx + 0.1
let tdrst = trst - 1n

* edges of the stimulus
let t_trig_mid = -1
meas tran t_trig_mid when v(trig)=0.6 rise=1
let t_rst_rise = -1
meas tran t_rst_rise when v(rst)=$&hl rise=1 td=$&tdrst
let t_rst_fall = -1
meas tran t_rst_fall when v(rst)=$&hl fall=1 td=$&tdrst

* responses
let t_quench = -1
meas tran t_quench when v(cath)=$&lquench fall=1 td=$&ttrig
let t_reset = -1
meas tran t_reset when v(cath)=$&lreset rise=1 td=$&trst
let t_recharge = -1
meas tran t_recharge when v(cath)=$&lrecharge rise=1 td=$&trst
let t_trip = -1
meas tran t_trip when v(det_h)=$&hh rise=1 td=$&ttrig
let t_det = -1
meas tran t_det when v(det)=$&hl rise=1 td=$&ttrig
let t_rsth_rise = -1
meas tran t_rsth_rise when v(rst_h)=$&hh rise=1 td=$&trst
let t_rsth_fall = -1
meas tran t_rsth_fall when v(rst_h)=$&hh fall=1 td=$&trst
let v_rest = -1
meas tran v_rest find v(cath) at=$&ttrig
let t_static = -1
meas tran t_static when v(det_h)=$&hh rise=1 td=$&tslow
let v_static_rest = -1
meas tran v_static_rest find v(cath) at=$&tslow

* figures, each only when its measurements ran
if t_trig_mid > 0
  if t_quench > 0
    let quench_ns = (t_quench - t_trig_mid) * 1e9
    echo "quench_ns = $&quench_ns"
  end
  if t_trip > 0
    let trip_ns = (t_trip - t_trig_mid) * 1e9
    echo "trip_ns = $&trip_ns"
    if v_rest > 0
      let v_trip = -1
      meas tran v_trip find v(cath) at=$&t_trip
      if v_trip > 0
        let trip_mv = (v_rest - v_trip) * 1e3
        echo "trip_mv = $&trip_mv"
      end
    end
  end
  if t_det > 0
    let det_ns = (t_det - t_trig_mid) * 1e9
    echo "det_ns = $&det_ns"
  end
end
if t_rst_rise > 0
  if t_reset > 0
    let reset_ns = (t_reset - t_rst_rise) * 1e9
    echo "reset_ns = $&reset_ns"
  end
  if t_recharge > 0
    let recharge_ns = (t_recharge - t_rst_rise) * 1e9
    echo "recharge_ns = $&recharge_ns"
  end
  if t_rsth_rise > 0
    let rsth_rise_ns = (t_rsth_rise - t_rst_rise) * 1e9
    echo "rsth_rise_ns = $&rsth_rise_ns"
  end
end
if t_rst_fall > 0
  if t_rsth_fall > t_rst_fall
    let rsth_fall_ns = (t_rsth_fall - t_rst_fall) * 1e9
    echo "rsth_fall_ns = $&rsth_fall_ns"
  end
end
if t_static > 0
  if v_static_rest > 0
    let v_static = -1
    meas tran v_static find v(cath) at=$&t_static
    if v_static > 0
      let trip_static_mv = (v_static_rest - v_static) * 1e3
      echo "trip_static_mv = $&trip_static_mv"
    end
  end
end

* peak voltage across any pair of terminals of an hv device
set stress_hi = ( cath cath cath cath cath cath cath det_h det_h det_h det_h detb_h detb_h
+ detb_h detb_h detb_h detb_h irep irep irep irep rst_h rst_h rst_h rst_h rst_h rst_h rst_h
+ rst_h rstb_h rstb_h rstb_h vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh vddh
+ vddh vddh vddh vddh vddh vddh vddh vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss xq.normid xr.hd1 xr.hd1 xr.hd2 xr.pd1 xr.pd2 xr.q xr.q xr.q
+ xr.q xr.qb xr.qb xr.qb xr.qbmid xr.qmid xr.resb xr.setb xs.azb xs.azb xs.azb xs.azb xs.azmid
+ xs.cathb xs.clr xs.clr xs.sg xs.sx )
set stress_lo = ( vddh vddl vss xq.qon xr.pgate xr.phold xs.cathb detb_h vddh vss xs.lvb vddh
+ vss xq.normid xq.qon xs.lvt xs.sx vddh xs.azb xs.sg xs.vbn rstb_h vddh vss xq.normid xq.qon
+ xr.pd1 xs.azb xs.azmid vddh vss xr.q vddl vss xq.normid xr.hd1 xr.hd2 xr.pd1 xr.pd2 xr.pgate
+ xr.phold xr.q xr.qb xr.resb xr.setb xs.azb xs.cathb xs.cathok xs.clr xs.sg xs.sx xs.vbn xq.qon
+ xr.hd1 xr.hd2 xr.pd1 xr.pd2 xr.pgate xr.phold xr.q xr.qbmid xr.qmid xr.resb xr.resp xr.setb
+ xr.setp xs.azb xs.azmid xs.cathb xs.cathok xs.clr xs.lvb xs.lvt xs.sx xs.vbn xq.qon xr.hd2
+ xr.pd2 xr.phold xr.pd2 xr.pgate xr.qb xr.qbmid xr.qmid xr.setb xr.qbmid xr.qmid xr.resb
+ xr.resb xr.setb xr.resp xr.setp xs.azmid xs.cathok xs.clr xs.sg xs.cathok xs.cathok xs.sg
+ xs.sx xs.sx xs.vbn )
let hv_peak_v = 0
let k = 1
while k <= 102
  set kk = "$&k"
  let x = vecmax(abs(v($stress_hi[$kk]) - v($stress_lo[$kk])))
  if x > hv_peak_v
    let hv_peak_v = x
  end
  let k = k + 1
end
echo "hv_peak_v = $&hv_peak_v"
.endc

.end
