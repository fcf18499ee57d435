* Tinquell sense
.subckt sense CATH RST RST_H RSTB_H IREP DET_H DETB_H DET VDDH VDDL VSS
* Unit PMOS sizes follow tables/gmid_hv_pmos_tt.csv (gm/ID 14 /V at 0.5 uA a unit).

* replica and bias
* Every NMOS on VBN has L 0.6 um, so that the 16 uA sink draws little channel charge
* from VBN when RST turns it on.
XMREP1 IREP IREP VDDH VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1
XMREP2 IREP IREP VDDH VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1
XMBIAS VBN IREP VDDH VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1
XMBN VBN VBN VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
XCBN VBN VSS cap_cmim w=4.5u l=4.5u $ 30 fF, holds VBN while the zero sink turns on

* zero replica
* The zero node is 16 units at 16 times IREP, so it sits at the replica's level but
* settles SG in under 1 ns. Its sink runs from RST until the switch opens again,
* and a trickle keeps the node within about 0.2 V of its level in between.
XMZERO ZERO ZERO VDDH VDDH sg13_hv_pmos w=48u l=0.5u ng=32
XMZS ZERO VBN ZSRC VSS sg13_hv_nmos w=4.8u l=0.6u ng=16 $ 16 copies, which give about 16 uA at the higher drain voltage
XMZRST ZSRC RST VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ drops under 10 mV, or the sink falls short
XMZCLR ZSRC CLR VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMZT ZERO VBN VSS VSS sg13_hv_nmos w=0.3u l=1.2u ng=1 $ trickle, about IREP / 2

* dummies at both ends of the replica row, drawn as in the layout
XMDUM1 VDDH VDDH VDDH VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1
XMDUM2 VDDH VDDH VDDH VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1

* coupling and zero
XCC CATH SG cap_cmim w=9u l=9u $ 121 fF, so that the wiring on SG takes little of the cathode step
XMAZ SG AZB ZERO VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1 $ a wider switch leaks SG up over 20 us armed at fast
XMAZD SG CLR SG VDDH sg13_hv_pmos w=1.05u l=0.5u ng=1 $ dummy, takes back the switch's charge
XMPR SG IREP IREP VDDH sg13_hv_pmos w=0.3u l=1u ng=1 $ pseudo-resistor, off while SG is below IREP

* sense stage
XMS1 SX SG VDDH VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1
XMS2 SX SG VDDH VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1
XMNC SX VDDL SXC VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ cascode, keeps the SX edges off VBN
XMN SXC VBN VSS VSS sg13_hv_nmos w=3.9u l=0.6u ng=1 $ starved side, about 6 uA

* hysteresis
* Once tripped, a stacked pair of narrow devices joins SX through XMKON. With XMKON
* they carry about a fifteenth of a unit, since the 77 mV/ns trip at fast leaves no
* room to raise the trip point and the release at 1.5 mV/ns reads 30 to 40 mV of lag.
* A keeper that outweighs the starved side would make the stage a latch with no
* release point.
XMKS1 KEEPMID SG VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1
XMKS2 KEEP SG KEEPMID VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1
XMKON SX DETB_H KEEP VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1
XMCLR SX CLR VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1

* hv outputs
XMI1P DETB_H SX VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1
XMI1N DETB_H SX VSS VSS sg13_hv_nmos w=4.8u l=0.6u ng=1 $ low threshold, so SX swings less before DETB_H falls
XMI2P DET_H DETB_H VDDH VDDH sg13_hv_pmos w=1.2u l=0.5u ng=1
XMI2N DET_H DETB_H VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1

* cathode recharged detector
* The switch and the clear wait until the cathode is back near VDDH. A switch closed
* while CATH is still low would store the whole coupled step on SG.
XMCP CATHB CATH VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 $ strong side, trips at 1.6 to 2.1 V
XMCN CATHB CATH VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMOKP CATHOK CATHB VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1
XMOKN CATHOK CATHB VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1

* zero and clear gating
XMZP1 AZB RST_H VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1
XMZP2 AZB CATHOK VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1
XMZN1 AZMID RST_H VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMZN2 AZB CATHOK AZMID VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMCLP CLR AZB VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1
XMCLN CLR AZB VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1

* hv to lv shifter
XMLN1 LVB DET_H VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ 3 to 7x the lv PMOS at half supply
XMLN2 LVT DETB_H VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ 3 to 7x the lv PMOS at half supply
XMLP1 LVB LVT VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMLP2 LVT LVB VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMDP DET LVB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XMDN DET LVB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends sense
