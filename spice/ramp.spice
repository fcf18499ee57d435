* Tinquell hold-off ramp

* Code latch bit, transparent while DET is low
.subckt ramp_latch D Q QB DETD DETB VDDL VSS
XIN latch DETB D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, drives one gate
XIP latch DETD D VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XAN QB latch VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XAP QB latch VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x the NMOS for equal edges, 34 ps fall and 32 ps rise into 2 fF at tt (tables/inverter_lv_tt.csv)
XBN Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the mirror's bit inverter
XBP Q QB VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x the NMOS
XFN latch DETD Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XFP Q DETB latch VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
.ends ramp_latch

.subckt ramp DET CODE0 CODE1 CODE2 CODE3 CODEQ0 CODEQ1 CODEQ2 CODEQ3 ILSB DONE VDDL VSS

* DET buffers
XB1N detb1 DET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one small gate on the DET pin
XB1P detb1 DET VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x the NMOS
XB2N detd detb1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ fans out to about 14 small gates
XB2P detd detb1 VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 2x the NMOS
XB3N detb detd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the discharge switch, about 6 fF
XB3P detb detd VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1 $ 2x the NMOS

* code latches
XL0 CODE0 CODEQ0 qb0 detd detb VDDL VSS ramp_latch
XL1 CODE1 CODEQ1 qb1 detd detb VDDL VSS ramp_latch
XL2 CODE2 CODEQ2 qb2 detd detb VDDL VSS ramp_latch
XL3 CODE3 CODEQ3 qb3 detd detb VDDL VSS ramp_latch

* ramp capacitor and discharge switch
XCR ILSB VSS cap_cmim w=29.45u l=29.45u $ C_R V_M / I_LSB = 1600 ns at tt
XND ILSB detb VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 $ 0.35 kOhm on at slow, 2.5 nA off at ff, 85 C
* Empty C_R from DONE on as well, so that a DET held high long after DONE does not leave C_R near
* VDDL for a 2 ns DET-low gap. Keep this switch small because a hard discharge at DONE kicks the
* mirror's gate line and stalls the simulator at ff.
XNE ILSB DONE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 2 kOhm, 0.5 nA off at ff, 85 C

* threshold detector
* The ratio Wp/Wn = 0.8 puts V_M near 0.45 V, where its supply slope is balanced by the shift of
* both thresholds with process and temperature at the slow and fast corners. T1 is wide so that
* its output lags the ramp by under 1 ns, which would otherwise add to the short hold-offs.
XT1N t1 ILSB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ lags the code-15 ramp by about 0.5 ns
XT1P t1 ILSB VDDL VDDL sg13_lv_pmos w=1.6u l=0.5u ng=1 $ 0.8x the NMOS, sets V_M at 0.455 V at tt (tables/gmid_lv_nmos_tt.csv, gmid_lv_pmos_tt.csv)
XT2N rh t1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XT2P rh t1 VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x the NMOS

* code 0 detect
XZ0 nz qb0 z1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 4-high stack, 2x minimum
XZ1 z1 qb1 z2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 2x minimum
XZ2 z2 qb2 z3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 2x minimum
XZ3 z3 qb3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 2x minimum
XZ4 nz qb0 VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, static node
XZ5 nz qb1 VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XZ6 nz qb2 VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XZ7 nz qb3 VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum

* code 0 delay
* The RC rises slowly but the NMOS empties it at once, so the delay is ready again within the
* shortest DET-low time.
XDP d1 detb VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small next to the resistor
XDR d1 dly VSS rppd w=0.5e-6 l=14e-6 $ about 8 kOhm, RC about 0.25 ns at tt
XDC dly VSS cap_cmim w=4.5u l=4.5u $ about 30 fF
XDN dly detb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ empties 30 fF in about 0.12 ns (tables/inverter_lv_tt.csv), well inside the DET-low time
XDIN dlyb dly VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XDIP dlyb dly VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x the NMOS
XZD1 zd nz VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR of nz and dlyb, minimum
XZD2 zd dlyb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XZD3 zd dlyb z4 VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 2-high stack, 4x the NMOS
XZD4 z4 nz VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 4x the NMOS

* DONE gate, DONE = DET and (ramp high or code 0 delay or DONE)
* DONE holds itself until DET falls, since the ramp is emptied as soon as DONE rises.
XG1 s detd g1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ 2-high stack, 4x minimum for a fast DONE
XG2 g1 rh VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ 4x minimum
XG3 g1 zd VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 2x minimum
XG7 g1 DONE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 2x minimum, holding only
XG4 s detd VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1 $ fast rise of s when DET falls
XG5 s rh g2 VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 3-high stack, only sets s before DET rises
XG6 g2 zd g3 VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 3-high stack
XG8 g3 DONE VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 3-high stack
XON DONE s VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 5 fF next stage
XOP DONE s VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 2x the NMOS

.ends ramp
