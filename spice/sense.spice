* Tinquell sense
.subckt sense CATH RST_H RSTB_H IREP DET_H DETB_H DET VDDH VDDL VSS

* replica and bias
XMREP1 IREP IREP VDDH VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1 $ two units carry IREP, 0.5 uA each, gm/ID 14 /V, Vgs 0.66 V at tt (tables/gmid_hv_pmos_tt.csv)
XMREP2 IREP IREP VDDH VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1 $ two units carry IREP, 0.5 uA each, gm/ID 14 /V, Vgs 0.66 V at tt (tables/gmid_hv_pmos_tt.csv)
XMBIAS VBN IREP VDDH VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1 $ one unit, IREP / 2, gm/ID 14 /V, Vgs 0.66 V at tt (tables/gmid_hv_pmos_tt.csv)
XMBN VBN VBN VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 $ mirror input for the starved side, 0.5 uA, gm/ID 7.2 /V, Vgs 0.84 V at tt (tables/gmid_hv_nmos_tt.csv)

* coupling and zero
XCC CATH SG cap_cmim w=5.5u l=5.5u $ 46 fF, about 0.8 of the cathode step on SG
XMAZ SG AZB IREP VDDH sg13_hv_pmos w=0.5u l=0.5u ng=1 $ settles SG in 0.2 ns
XMAZD SG CLR SG VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 $ half the switch, takes back its charge
XMPR SG IREP IREP VDDH sg13_hv_pmos w=0.3u l=1u ng=1 $ pseudo-resistor, off while SG is below IREP

* sense stage
XMS1 SX SG VDDH VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1 $ two units, IREP at rest, 0.5 uA each, gm/ID 14 /V, Vgs 0.66 V at tt (tables/gmid_hv_pmos_tt.csv)
XMS2 SX SG VDDH VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1 $ two units, IREP at rest, 0.5 uA each, gm/ID 14 /V, Vgs 0.66 V at tt (tables/gmid_hv_pmos_tt.csv)
XMN SX VBN VSS VSS sg13_hv_nmos w=1.25u l=1u ng=1 $ starved side, 4 to 5x the rest current (tables/gmid_hv_nmos_tt.csv)
XCBN VBN VSS cap_cmim w=3.2u l=3.2u $ holds VBN against the SX edge through Cgd
XMK SX DETB_H VDDH VDDH sg13_hv_pmos w=0.3u l=4u ng=1 $ keeper, latches SX; about 6 uA at L 4 um, scaled from tables/gmid_hv_pmos_tt.csv
XMCLR SX CLR VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ overrides the keeper in 0.1 ns

* hv outputs
XMI1P DETB_H SX VDDH VDDH sg13_hv_pmos w=1.2u l=0.5u ng=1 $ clear edge into 25 fF, 186 ps rise into 20 fF for the 0.6/1.2 row at tt (tables/inverter_hv_tt.csv)
XMI1N DETB_H SX VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ low threshold, trips early on SX, 1.23 V at tt (tables/gmid_hv_nmos_tt.csv, gmid_hv_pmos_tt.csv)
XMI2P DET_H DETB_H VDDH VDDH sg13_hv_pmos w=1.2u l=0.5u ng=1 $ drives the lv shifter
XMI2N DET_H DETB_H VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ drives the lv shifter

* cathode recharged detector
* The switch and the clear wait until the cathode is back near VDDH. A switch closed
* while CATH is still low would store the whole coupled step on SG, and the replica
* node can sink only IREP to take it off again.
XMCP CATHB CATH VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 $ strong side, trips at 1.83 V at tt, 1.59 V slow, 2.09 V fast (tables/gmid_hv_*_CORNER.csv)
XMCN CATHB CATH VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 $ weak side
XMOKP CATHOK CATHB VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1 $ minimum inverter
XMOKN CATHOK CATHB VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 $ minimum inverter

* zero and clear gating
XMZP1 AZB RST_H VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1 $ opens the switch one gate after RST_H falls
XMZP2 AZB CATHOK VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1 $ minimum NAND
XMZN1 AZMID RST_H VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ minimum NAND
XMZN2 AZB CATHOK AZMID VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ minimum NAND
XMCLP CLR AZB VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1 $ minimum inverter
XMCLN CLR AZB VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 $ minimum inverter

* hv to lv shifter
XMLN1 LVB DET_H VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ 3 to 7x the lv PMOS over the corners at half supply (tables/gmid_hv_nmos_*.csv)
XMLN2 LVT DETB_H VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ 3 to 7x the lv PMOS over the corners at half supply (tables/gmid_hv_nmos_*.csv)
XMLP1 LVB LVT VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 $ cross-coupled, minimum
XMLP2 LVT LVB VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 $ cross-coupled, minimum
XMDP DET LVB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 $ drives 10 fF in 50 ps, 51 ps fall and 47 ps rise for the 0.6/1.2 row at tt (tables/inverter_lv_tt.csv)
XMDN DET LVB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives 10 fF in 50 ps, 51 ps fall and 47 ps rise for the 0.6/1.2 row at tt (tables/inverter_lv_tt.csv)

.ends sense
