* Tinquell hold-off ramp

* Code latch bit, transparent while DET is low
.subckt ramp_latch D Q QB DETD DETB VDDL VSS
XIN latch DETB D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP latch DETD D VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XAN QB latch VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XAP QB latch VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1
XBN Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBP Q QB VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1
XFN latch DETD Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XFP Q DETB latch VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends ramp_latch

.subckt ramp DET CODE0 CODE1 CODE2 CODE3 CODEQ0 CODEQ1 CODEQ2 CODEQ3 ILSB DONE IREF VDDL VSS loop_ac=0

* DET buffers
XB1N detb1 DET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one small gate on the DET pin
XB1P detb1 DET VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1
XB2N detd detb1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ fans out to about 14 small gates
XB2P detd detb1 VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1
XB3N detb detd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the discharge switch, about 6 fF
XB3P detb detd VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1

* code latches
XL0 CODE0 CODEQ0 qb0 detd detb VDDL VSS ramp_latch
XL1 CODE1 CODEQ1 qb1 detd detb VDDL VSS ramp_latch
XL2 CODE2 CODEQ2 qb2 detd detb VDDL VSS ramp_latch
XL3 CODE3 CODEQ3 qb3 detd detb VDDL VSS ramp_latch

* ramp capacitor and discharge switch
XCR ILSB VSS cap_cmim w=28.95u l=28.95u $ C_R V_TH / I_LSB = 1600 ns at tt
XND ILSB detb VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 $ 0.35 kOhm on at slow, 2.5 nA off at ff, 85 C
* Empty C_R from DONE on as well, so that a DET held high long after DONE does not leave C_R near
* VDDL for a 2 ns DET-low gap. Keep this switch small because a hard discharge at DONE kicks the
* mirror's gate line and stalls the simulator at ff.
XNE ILSB DONE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 2 kOhm, 0.5 nA off at ff, 85 C

* threshold divider
* V_TH is 3/8 of VDDL, so that the hold-off follows the supply in the same way at every
* process and temperature. Eight equal rhigh units keep the ratio free of the resistor corner.
XV1 VDDL v1 VSS rhigh w=0.5u l=40u $ about 110 kOhm a unit, 1.4 uA through the chain at tt
XV2 v1 v2 VSS rhigh w=0.5u l=40u
XV3 v2 v3 VSS rhigh w=0.5u l=40u
XV4 v3 v4 VSS rhigh w=0.5u l=40u
XV5 v4 vth VSS rhigh w=0.5u l=40u
XV6 vth v6 VSS rhigh w=0.5u l=40u
XV7 v6 v7 VSS rhigh w=0.5u l=40u
XV8 v7 VSS VSS rhigh w=0.5u l=40u

* threshold inverters and their replica
* T1 and T2 are headed PMOS-strong inverters whose header gate HG is set by the servo
* below, so that the self-biased replica sits exactly at V_TH. Both share its ratios and
* its header, so each switches at V_TH and the chain trips where the ramp crosses V_TH.
XT1H h1 hg VDDL VDDL sg13_lv_pmos w=4u l=0.5u ng=4
XT1P t1 ILSB h1 VDDL sg13_lv_pmos w=4u l=0.5u ng=4
XT1N t1 ILSB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=4 $ four replica fingers, near-threshold crowbar for a fast edge
XRH hr hg VDDL VDDL sg13_lv_pmos w=1u l=0.5u ng=1
XRP vm vm hr VDDL sg13_lv_pmos w=1u l=0.5u ng=1
XRN vm vm VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XT2H h2 hg VDDL VDDL sg13_lv_pmos w=1u l=0.5u ng=1
XT2P t2 t1 h2 VDDL sg13_lv_pmos w=1u l=0.5u ng=1
XT2N t2 t1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* square-up into the DONE gate
XT3N t3 t2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT3P t3 t2 VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1
XT4N rh t3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT4P rh t3 VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1

* header servo
* A single-stage OTA on IREF with its pole on XAC, so the loop has one dominant pole.
* VLOOP breaks the loop for the loop-gain bench, which sets loop_ac; it is 0 V in the channel.
VLOOP vmo vm dc 0 ac {loop_ac}
XAT tail IREF VDDL VDDL sg13_lv_pmos w=5.6u l=2u ng=8 $ 1 uA, copy of the reference diode
XAM ar vmo tail VDDL sg13_lv_pmos w=2u l=1u ng=2
XAV hg vth tail VDDL sg13_lv_pmos w=2u l=1u ng=2
XALR ar ar VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ long, HG sits 0.15 V above the diode, so output resistance sets the offset
XALT hg ar VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XAC hg VSS cap_cmim w=14u l=14u $ 0.3 pF, dominant pole of the servo loop

* code 0 detect
XZ0 nz qb0 z1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XZ1 z1 qb1 z2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XZ2 z2 qb2 z3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XZ3 z3 qb3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XZ4 nz qb0 VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XZ5 nz qb1 VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XZ6 nz qb2 VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XZ7 nz qb3 VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1

* code 0 delay
* The RC rises slowly but the NMOS empties it at once, so the delay is ready again within the
* shortest DET-low time.
XDP d1 detb VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1
XDR d1 dly VSS rppd w=0.5e-6 l=14e-6 $ about 8 kOhm, RC about 0.25 ns at tt
XDC dly VSS cap_cmim w=4.5u l=4.5u $ about 30 fF
XDN dly detb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ empties 30 fF in about 0.12 ns (tables/inverter_lv_tt.csv)
XDIN dlyb dly VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XDIP dlyb dly VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1
XZD1 zd nz VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XZD2 zd dlyb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XZD3 zd dlyb z4 VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1
XZD4 z4 nz VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1

* DONE gate, DONE = DET and (ramp high or code 0 delay or DONE)
* DONE holds itself until DET falls, since the ramp is emptied as soon as DONE rises.
XG1 s detd g1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ 4x minimum for a fast DONE
XG2 g1 rh VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XG3 g1 zd VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XG7 g1 DONE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XG4 s detd VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1
XG5 s rh g2 VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1
XG6 g2 zd g3 VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1
XG8 g3 DONE VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1
XON DONE s VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XOP DONE s VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1

.ends ramp
