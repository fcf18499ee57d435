* Tinquell channel: blocks joined with estimated wire loads
* The hv blocks keep their own supply pins, which meet at the IP's VDDH pin,
* so that the power bench can read the charge that each of them draws.
.subckt channel CATH VDDH_QUENCH VDDH_SENSE VDDH_RESET VDDL VSS IREF CODE0 CODE1 CODE2 CODE3
+ EN PULSE

* front end
Xquench CATH DETB_H RST_H VDDL VDDH_QUENCH VSS quench
Xsense CATH RST RST_H RSTB_H IREP DET_H DETB_H DET VDDH_SENSE VDDL VSS sense
Xreset RST RST_H RSTB_H CATH DETB_H VDDH_RESET VDDL VSS reset

* hold-off
Xramp DET CODE0 CODE1 CODE2 CODE3 CODEQ0 CODEQ1 CODEQ2 CODEQ3 ILSB DONE IREF VDDL VSS ramp
Xmirror IREF CODEQ0 CODEQ1 CODEQ2 CODEQ3 ILSB IREP VDDL VSS mirror

* control
Xcontrol DONE DET EN GOOD RST PULSE VDDL VSS control

* supply detector
* It shares the quench block's VDDH pin, since it draws only its static 0.2 uA from VDDH.
Xsupply GOOD VDDH_QUENCH VDDL VSS supply

* wire loads
* Estimated at 0.15 fF/um of Metal2 over the planned block spacing; the
* cathode wire is kept short because its load adds to the quench time.
* They stand for the wires between blocks. The wiring inside quench, sense and
* reset comes from their extracted layouts, and no drawn cell joins the blocks yet.
Cw_cath CATH VSS 8f
Cw_deth DET_H VSS 3f
Cw_detbh DETB_H VSS 4f
Cw_rsth RST_H VSS 6f
Cw_rstbh RSTB_H VSS 4f
Cw_det DET VSS 6f
Cw_done DONE VSS 4f
Cw_rst RST VSS 5f
Cw_ilsb ILSB VSS 5f
Cw_irep IREP VSS 8f
Cw_codeq0 CODEQ0 VSS 3f
Cw_codeq1 CODEQ1 VSS 3f
Cw_codeq2 CODEQ2 VSS 3f
Cw_codeq3 CODEQ3 VSS 3f
Cw_pulse PULSE VSS 5f
Cw_good GOOD VSS 4f
.ends channel
