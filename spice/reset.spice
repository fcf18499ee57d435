* Tinquell reset
.subckt reset RST RST_H RSTB_H CATH DETB_H VDDH VDDL VSS

* edge delay line
* Long-channel stages of about 0.12 ns each set the width of the set and reset pulses.
XMI1P RSTN1 RST VDDL VDDL sg13_lv_pmos w=2.4u l=0.13u ng=1 $ RSTN1 runs to the level clear, about 20 fF of track
XMI1N RSTN1 RST VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMI2P RSTN2 RSTN1 VDDL VDDL sg13_lv_pmos w=0.3u l=0.6u ng=1
XMI2N RSTN2 RSTN1 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1
XMI3P RSTN3 RSTN2 VDDL VDDL sg13_lv_pmos w=0.3u l=0.6u ng=1
XMI3N RSTN3 RSTN2 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1
XMI4P RSTN4 RSTN3 VDDL VDDL sg13_lv_pmos w=0.3u l=0.6u ng=1
XMI4N RSTN4 RSTN3 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1

* set pulse on the rising edge
* The series pair drives the 30 fF gate of the set pull-down in about 0.1 ns
* (tables/inverter_lv_tt.csv).
XMSPA SETMID RSTN1 VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=1
XMSPB SETP RSTN4 SETMID VDDL sg13_lv_pmos w=3u l=0.13u ng=1
XMSNA SETP RSTN1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSNB SETP RSTN4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* reset pulse on the falling edge
XMRPA RESMID RST VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=1
XMRPB RESP RSTN3 RESMID VDDL sg13_lv_pmos w=3u l=0.13u ng=1
XMRNA RESP RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRNB RESP RSTN3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* hv pull-downs
* 170 uA at a 1.08 V gate at slow, three times the keeper and pull-up that they
* overcome (tables/gmid_hv_nmos_slow.csv).
XMSET SETB SETP VSS VSS sg13_hv_nmos w=8u l=0.6u ng=4
XMRES RESB RESP VSS VSS sg13_hv_nmos w=8u l=0.6u ng=4

* input keepers
* Each input is held at VDDH by a keeper that its own inverter turns off once a pulse
* has pulled the input under the threshold, and the weak pull-up brings it back after
* the pulse. With the weak pull-up alone an input sat 0.1 V above VDDH for about 4 ns,
* kicked there by Q through its neighbouring track.
XMPS SETB VSS VDDH VDDH sg13_hv_pmos w=0.3u l=1.5u ng=1
XMKSP SETK SETB VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1
XMKSN SETK SETB VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMKS SETB SETK VDDH VDDH sg13_hv_pmos w=0.6u l=1u ng=1
XMPR RESB VSS VDDH VDDH sg13_hv_pmos w=0.3u l=1.5u ng=1
XMKRP RESK RESB VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1
XMKRN RESK RESB VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMKR RESB RESK VDDH VDDH sg13_hv_pmos w=0.6u l=1u ng=1

* level set
* A set edge lost at low VDDL must still complete, so the latch also sets by level. LSQ
* rises once the recharge request (RST) has been high for three stages, and pulls SETB
* down until Q rises. Today RST itself is the recharge request, since the arming reset has
* no blind phase yet. Q holds LSQ low after every normal set, through the weak pull-up,
* which costs about 10 uA for the rest of the pulse. The supply clear holds it low as well,
* because with both latch inputs low Q and QB are both high and the reset PMOS turns on.
* The pull-down is wider than XMSET, so that it wins at a lower VDDL than the edge.
XMLQP1 LQMID RSTN1 VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1
XMLQP2 LSQ RSTN3 LQMID VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1
XMLQN1 LSQ RSTN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMLQN2 LSQ RSTN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMLQV LSQ VLOW VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
XMLQQ LSQ Q VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
XMLS SETB LSQ VSS VSS sg13_hv_nmos w=15u l=0.6u ng=5

* level clear
* While RST is low and the latch is still set, this stack pulls RESB down until Q falls,
* so a latch that powers up set cannot hold the reset PMOS on until the first RST edge.
XMLCA RESB RSTN1 LCMID VSS sg13_hv_nmos w=4u l=0.6u ng=2
XMLCB LCMID Q VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* supply clear
* With VDDH up and VDDL under about 0.7 V the lv gates are dead, so the level clear
* cannot act. VLOW then pulls RESB down from VDDH alone and the reset PMOS stays off.
XMVP VLOW VDDL VDDH VDDH sg13_hv_pmos w=0.3u l=4u ng=1 $ about 2 uA while VDDL is up, more once it falls
XMVN VLOW VDDL VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMVC RESB VLOW VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* set-reset latch
* RST to RST_H is slowest with slow transistors at 85 C and VDDL 1.08 V, where XMSET's gate
* is only about 0.4 V over threshold. The wide XMQP1 raises Q sooner once SETB falls, and
* the wide pull-down pair speeds Q's falling edge with it, so that RST_H stays within
* 0.3 ns of the width of RST. XMQP1 stays at 2 um: at 3 um, when the level set pulled SETB
* part-way at low VDDL, Q rose far enough for XMLQQ to take LSQ down before the latch
* flipped.
XMQP1 Q SETB VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1
XMQP2 Q QB VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1
XMQN1 QMID SETB VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=1
XMQN2 Q QB QMID VSS sg13_hv_nmos w=1.2u l=0.6u ng=1
XMQBP1 QB RESB VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1
XMQBP2 QB Q VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1
XMQBN1 QBMID RESB VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMQBN2 QB Q QBMID VSS sg13_hv_nmos w=0.6u l=0.6u ng=1

* output buffers, 6 um and then 9 um
XMOBP RSTB_H Q VDDH VDDH sg13_hv_pmos w=4u l=0.5u ng=1
XMOBN RSTB_H Q VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMOP RST_H RSTB_H VDDH VDDH sg13_hv_pmos w=6u l=0.5u ng=1
XMON RST_H RSTB_H VSS VSS sg13_hv_nmos w=3u l=0.6u ng=1

* reset PMOS driver
* The small first stage adds the break before make against the quench.
XMD1P PD1 RST_H VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1
XMD1N PD1 RST_H VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMD2P PD2 PD1 VDDH VDDH sg13_hv_pmos w=3u l=0.5u ng=1
XMD2N PD2 PD1 VSS VSS sg13_hv_nmos w=1.5u l=0.6u ng=1
XMD3P PGATE PD2 VDDH VDDH sg13_hv_pmos w=10u l=0.5u ng=2
XMD3N PGATE PD2 VSS VSS sg13_hv_nmos w=5u l=0.6u ng=2

* kick dummy
* The dummy takes back the channel charge that the reset PMOS pushes into CATH as it
* turns off. It is switched from PGATE, so it turns on only once the reset PMOS is off.
* A dummy in antiphase would have to match the reset PMOS's edge within about 15 ps at
* every corner.
XMKIP DUMG PGATE VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1
XMKIN DUMG PGATE VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 $ holds DUMG at VSS while an avalanche drags the dummy's channel down

* hold PMOS driver
* Two slow stages into 10 fF MIMs hold the hold PMOS on for about 2 ns after RST_H falls,
* and the weak last PMOS turns it off over about 2 ns. The sense output overrides both:
* once DETB_H falls the hold lets go at once, so it never fights the quench.
XMH1P HD1 PD2 VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1
XMH1N HD1 PD2 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XCH1 HD1 VSS cap_cmim w=2.6u l=2.6u
XMH2P HD2 HD1 VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1
XMH2N HD2 HD1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XCH2 HD2 VSS cap_cmim w=2.6u l=2.6u
XMH3P PHOLD HD2 VDDH VDDH sg13_hv_pmos w=0.3u l=1.5u ng=1
XMH4P PHOLD DETB_H VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1
XMH4N PHOLD DETB_H HMID VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XMH3N HMID HD2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1

* reset PMOS, dummy and hold
* The hold takes up what the dummy leaves. It is weak, so a held avalanche does not
* stall against it before DETB_H lets it go.
XMRST CATH PGATE VDDH VDDH sg13_hv_pmos w=40u l=0.5u ng=8 $ 170 Ohm at slow, under R_S / 5
XMDUM CATH DUMG CATH VDDH sg13_hv_pmos w=9u l=0.5u ng=2 $ from the measured kick, about 33 fF on CATH while armed
XMHOLD CATH PHOLD VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1 $ about 11 kOhm

.ends reset
