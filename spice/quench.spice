* Tinquell quench
.subckt quench CATH DETB_H RST_H VBL VDDH VSS

* passive load
XMLOAD CATH VBL VDDH VDDH sg13_hv_pmos w=0.3u l=4u ng=1 $ a few uA with the gate at VDDL

* quench gate, QON = DET_H and not RST_H
* NORMID is driven from DETB_H on its own, and RST_H passes it to QON. Left floating
* between two off PMOS, it was lifted about 0.35 V above VDDH by their gate edges for
* the whole reset.
XMNORP1 NORMID DETB_H VDDH VDDH sg13_hv_pmos w=3u l=0.5u ng=1 $ QON rise into 20 fF in about 0.15 ns, as a 1.5u PMOS (tables/inverter_hv_tt.csv)
XMNORN3 NORMID DETB_H VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMNORP2 QON RST_H NORMID VDDH sg13_hv_pmos w=3u l=0.5u ng=1 $ held on while armed
XMNORN1 QON DETB_H VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ clear only, no timing
XMNORN2 QON RST_H VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=1 $ QON fall ahead of the reset PMOS

* active quench
* The diode stops the cathode about a threshold above VSS. Taken to VSS, the cathode
* would carry SG below VSS through the coupling MIM for the whole hold-off, with more
* than 3.6 V across the sense PMOS.
XMQ CATH QON QSTOP VSS sg13_hv_nmos w=6u l=0.6u ng=2 $ 2 mA at VDDH, beats the avalanche current
XMQD QSTOP QSTOP VSS VSS sg13_hv_nmos w=12u l=0.6u ng=2 $ still 5 uA/um at ss and -20 C, so the quench stays near its time

.ends quench
