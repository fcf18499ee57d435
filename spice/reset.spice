* Tinquell reset
.subckt reset RST RST_H RSTB_H CATH VDDH VDDL VSS

* edge delay line
XMI1P RSTN1 RST VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives the set NOR
XMI1N RSTN1 RST VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drives the set NOR
XMI2P RSTN2 RSTN1 VDDL VDDL sg13_lv_pmos w=0.3u l=0.6u ng=1 $ long channel, about 0.12 ns a stage
XMI2N RSTN2 RSTN1 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 $ long channel, about 0.12 ns a stage
XMI3P RSTN3 RSTN2 VDDL VDDL sg13_lv_pmos w=0.3u l=0.6u ng=1 $ long channel, about 0.12 ns a stage
XMI3N RSTN3 RSTN2 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 $ long channel, about 0.12 ns a stage
XMI4P RSTN4 RSTN3 VDDL VDDL sg13_lv_pmos w=0.3u l=0.6u ng=1 $ long channel, about 0.12 ns a stage
XMI4N RSTN4 RSTN3 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 $ long channel, about 0.12 ns a stage

* set pulse on the rising edge
XMSPA SETMID RSTN1 VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=1 $ series pair, 15 fF hv gate in 0.1 ns, 73 ps rise into 20 fF for the 0.6/1.2 row at tt (tables/inverter_lv_tt.csv)
XMSPB SETP RSTN4 SETMID VDDL sg13_lv_pmos w=3u l=0.13u ng=1 $ series pair, 15 fF hv gate in 0.1 ns, 73 ps rise into 20 fF for the 0.6/1.2 row at tt (tables/inverter_lv_tt.csv)
XMSNA SETP RSTN1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum NOR
XMSNB SETP RSTN4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum NOR

* reset pulse on the falling edge
XMRPA RESMID RST VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=1 $ series pair, 15 fF hv gate in 0.1 ns, 73 ps rise into 20 fF for the 0.6/1.2 row at tt (tables/inverter_lv_tt.csv)
XMRPB RESP RSTN3 RESMID VDDL sg13_lv_pmos w=3u l=0.13u ng=1 $ series pair, 15 fF hv gate in 0.1 ns, 73 ps rise into 20 fF for the 0.6/1.2 row at tt (tables/inverter_lv_tt.csv)
XMRNA RESP RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum NOR
XMRNB RESP RSTN3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum NOR

* hv pull-downs
XMSET SETB SETP VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ 100 uA at a 1.08 V gate, 5x the pull-up, 99 uA and gm/ID 4.0 /V at tt (tables/gmid_hv_nmos_tt.csv)
XMRES RESB RESP VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 $ 100 uA at a 1.08 V gate, 5x the pull-up, 99 uA and gm/ID 4.0 /V at tt (tables/gmid_hv_nmos_tt.csv)

* level clear
* The edge pulses leave the latch in whatever state it powered up in. While RST is low
* and the latch is still set, this stack pulls RESB down until Q falls, so a latch that
* powers up set cannot hold the reset PMOS on (and an avalanche with it) until the first
* RST edge. It draws nothing once the latch is clear.
XMLCA RESB RSTN1 LCMID VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ RST low, about 2x the 20 uA pull-up through the stack
XMLCB LCMID Q VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ only while Q is high, full hv gate drive

* current-limited pull-ups
XMPS SETB VSS VDDH VDDH sg13_hv_pmos w=0.3u l=1.5u ng=1 $ about 20 uA, only during a pulse
XMPR RESB VSS VDDH VDDH sg13_hv_pmos w=0.3u l=1.5u ng=1 $ about 20 uA, only during a pulse

* set-reset latch
XMQP1 Q SETB VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 $ set edge
XMQP2 Q QB VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1 $ minimum NAND
XMQN1 QMID SETB VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ minimum NAND
XMQN2 Q QB QMID VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ minimum NAND
XMQBP1 QB RESB VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 $ reset edge
XMQBP2 QB Q VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1 $ minimum NAND
XMQBN1 QBMID RESB VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ minimum NAND
XMQBN2 QB Q QBMID VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ minimum NAND

* output buffers
XMOBP RSTB_H Q VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 $ taper of 3 to RST_H
XMOBN RSTB_H Q VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ taper of 3 to RST_H
XMOP RST_H RSTB_H VDDH VDDH sg13_hv_pmos w=6u l=0.5u ng=1 $ quench NOR, sense gates, driver
XMON RST_H RSTB_H VSS VSS sg13_hv_nmos w=3u l=0.6u ng=1 $ quench NOR, sense gates, driver

* reset PMOS driver
XMD1P PD1 RST_H VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 $ first of three, adds the break before make
XMD1N PD1 RST_H VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ first of three, adds the break before make
XMD2P PD2 PD1 VDDH VDDH sg13_hv_pmos w=3u l=0.5u ng=1 $ taper of 3
XMD2N PD2 PD1 VSS VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 $ taper of 3
XMD3P PGATE PD2 VDDH VDDH sg13_hv_pmos w=10u l=0.5u ng=2 $ turns the reset PMOS off
XMD3N PGATE PD2 VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2 $ 130 fF gate in about 0.14 ns (tables/inverter_hv_tt.csv)

* hold PMOS driver
XMH1P HD1 PD2 VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1 $ delay stage into 10 fF
XMH1N HD1 PD2 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 $ delay stage into 10 fF
XCH1 HD1 VSS cap_cmim w=2.6u l=2.6u $ sets the delay, keeps HD1 inside the rails
XMH2P HD2 HD1 VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1 $ delay stage into 10 fF
XMH2N HD2 HD1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 $ delay stage into 10 fF
XCH2 HD2 VSS cap_cmim w=2.6u l=2.6u $ sets the delay, keeps HD2 inside the rails
XMH3P PHOLD HD2 VDDH VDDH sg13_hv_pmos w=0.3u l=1.5u ng=1 $ weak, slow hold turn-off
XMH3N PHOLD HD2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 $ minimum inverter

* reset and hold PMOS
* The hold PMOS follows RST_H about 2 ns late and turns off slowly. It takes up the channel
* charge that the reset PMOS pushes into CATH as it turns off, which would otherwise lift
* CATH above VDDH for tens of ns after the sense has taken its zero.
XMRST CATH PGATE VDDH VDDH sg13_hv_pmos w=40u l=0.5u ng=8 $ 170 Ohm at slow, under R_S / 5
XMHOLD CATH PHOLD VDDH VDDH sg13_hv_pmos w=3u l=0.5u ng=1 $ 2.2 kOhm, settles CATH in 0.5 ns

.ends reset
