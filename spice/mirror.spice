* Tinquell mirror bank

* One LSB unit, 3 fingers of the reference composite
.subckt mirror_unit VG SWB SW OUT DUMP VDDL
XM1 a VG VDDL VDDL sg13_lv_pmos w=2.1u l=2u ng=3 $ gm/ID 17 /V at 0.375 uA, tables/gmid_lv_pmos_tt.csv
XM2 b VG a VDDL sg13_lv_pmos w=6u l=0.5u ng=3 $ 11x the W/L of XM1, leaves XM1 about 80 mV of VSD
* Use L = 1 um on the switch because at 85 C a minimum-length switch leaks about 1.8 nA, so the
* 14 idle units at code 1 would add 7% to I_LSB.
XM3 OUT SWB b VDDL sg13_lv_pmos w=0.5u l=1u ng=1 $ 0.2 nA off at ff, 85 C; unit flat within 0.4% up to 0.7 V at 1.08 V
* An idle unit is steered into the dummy drain, not switched off. A unit switched off let
* b collapse to VDDL, and 15 of them switched on at once pulled the gate line 60 mV low.
XM4 DUMP SW b VDDL sg13_lv_pmos w=0.5u l=1u ng=1
.ends mirror_unit

.subckt mirror IREF CODEQ0 CODEQ1 CODEQ2 CODEQ3 ILSB IREP VDDL VSS

* reference composite diode, 8 fingers
XR1 r1 IREF VDDL VDDL sg13_lv_pmos w=5.6u l=2u ng=8 $ 8 fingers of the unit XM1, 1 uA
XR2 IREF IREF r1 VDDL sg13_lv_pmos w=16u l=0.5u ng=8 $ 8 fingers of the unit XM2
* Hold the gate line to VDDL, because the ramp's discharge at DONE kicks it through the
* branches and stalled the simulator at ff, 85 C, 1.32 V with the MIM high.
XCG IREF VDDL cap_cmim w=10u l=10u $ 150 fF, about 9 ns with the diode at 1 uA

* branch switch drivers
XS0P sw0 CODEQ0 VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives 1 switch gate
XS0N sw0 CODEQ0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS1P sw1 CODEQ1 VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives 2 switch gates
XS1N sw1 CODEQ1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS2P sw2 CODEQ2 VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives 4 switch gates
XS2N sw2 CODEQ2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS3P sw3 CODEQ3 VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives 8 switch gates
XS3N sw3 CODEQ3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* steering drivers, the complement of the switch drivers
XT0P st0 sw0 VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1
XT0N st0 sw0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT1P st1 sw1 VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1
XT1N st1 sw1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT2P st2 sw2 VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1
XT2N st2 sw2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT3P st3 sw3 VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1
XT3N st3 sw3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* bit 0
XB0U0 IREF sw0 st0 ILSB VSS VDDL mirror_unit
* bit 1
XB1U0 IREF sw1 st1 ILSB VSS VDDL mirror_unit
XB1U1 IREF sw1 st1 ILSB VSS VDDL mirror_unit
* bit 2
XB2U0 IREF sw2 st2 ILSB VSS VDDL mirror_unit
XB2U1 IREF sw2 st2 ILSB VSS VDDL mirror_unit
XB2U2 IREF sw2 st2 ILSB VSS VDDL mirror_unit
XB2U3 IREF sw2 st2 ILSB VSS VDDL mirror_unit
* bit 3
XB3U0 IREF sw3 st3 ILSB VSS VDDL mirror_unit
XB3U1 IREF sw3 st3 ILSB VSS VDDL mirror_unit
XB3U2 IREF sw3 st3 ILSB VSS VDDL mirror_unit
XB3U3 IREF sw3 st3 ILSB VSS VDDL mirror_unit
XB3U4 IREF sw3 st3 ILSB VSS VDDL mirror_unit
XB3U5 IREF sw3 st3 ILSB VSS VDDL mirror_unit
XB3U6 IREF sw3 st3 ILSB VSS VDDL mirror_unit
XB3U7 IREF sw3 st3 ILSB VSS VDDL mirror_unit

* replica feed, 1 uA into the NMOS composite diode
XF1 f1 IREF VDDL VDDL sg13_lv_pmos w=5.6u l=2u ng=8 $ copy of XR1
XF2 nref IREF f1 VDDL sg13_lv_pmos w=16u l=0.5u ng=8 $ copy of XR2
XD1 d1 nref VSS VSS sg13_lv_nmos w=1.5u l=2u ng=1 $ gm/ID 16 /V at 1 uA, tables/gmid_lv_nmos_tt.csv
XD2 nref nref d1 VSS sg13_lv_nmos w=6u l=0.5u ng=1 $ 16x the W/L of XD1

* replica sink
XK1 k1 nref VSS VSS sg13_lv_nmos w=1.5u l=2u ng=1 $ copy of XD1
XK2 k2 nref k1 VSS sg13_lv_nmos w=6u l=0.5u ng=1 $ copy of XD2
* The hv cascode gate sits on VDDL, so the lv sink never sees more than VDDL - Vth,hv.
XK3 IREP VDDL k2 VSS sg13_hv_nmos w=2u l=1u ng=1 $ holds k2 between 0.27 V (slow) and 0.58 V (fast)

.ends mirror
