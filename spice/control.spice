* Tinquell lv control: reset request, one-shot, ARMED latch and PULSE gate

.subckt control_inv a y vddl vss wn=0.5u wp=1u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmp y a vddl vddl sg13_lv_pmos w={wp} l=0.13u ng=1
.ends control_inv

.subckt control_nand2 a b y vddl vss wn=1u wp=1u
xmna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmpa y a vddl vddl sg13_lv_pmos w={wp} l=0.13u ng=1
xmpb y b vddl vddl sg13_lv_pmos w={wp} l=0.13u ng=1
.ends control_nand2

.subckt control_nand3 a b c y vddl vss wn=1.5u wp=1u
xmna y a mid1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmnb mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmnc mid2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmpa y a vddl vddl sg13_lv_pmos w={wp} l=0.13u ng=1
xmpb y b vddl vddl sg13_lv_pmos w={wp} l=0.13u ng=1
xmpc y c vddl vddl sg13_lv_pmos w={wp} l=0.13u ng=1
.ends control_nand3

.subckt control_nand4 a b c d y vddl vss wn=2u wp=1u
xmna y a mid1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmnb mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmnc mid2 c mid3 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmnd mid3 d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmpa y a vddl vddl sg13_lv_pmos w={wp} l=0.13u ng=1
xmpb y b vddl vddl sg13_lv_pmos w={wp} l=0.13u ng=1
xmpc y c vddl vddl sg13_lv_pmos w={wp} l=0.13u ng=1
xmpd y d vddl vddl sg13_lv_pmos w={wp} l=0.13u ng=1
.ends control_nand4

.subckt control_nor2 a b y vddl vss wn=1u wp=2u
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmpa mid a vddl vddl sg13_lv_pmos w={wp} l=0.13u ng=1
xmpb y b mid vddl sg13_lv_pmos w={wp} l=0.13u ng=1
.ends control_nor2

.subckt control DONE DET EN GOOD RST PULSE VDDL VSS

* supply good
* GOOD comes from the supply detector. While it is low, EN is held low inside the block,
* the RST latch is cleared and PULSE is held low, so the first reset is a long one.
xpor GOOD por VDDL VSS control_inv wn=0.5u wp=1u
xenqb EN GOOD enqb VDDL VSS control_nand2 wn=1u wp=1u
xenq enqb ENQ VDDL VSS control_inv wn=1u wp=2u

* done inverted for the end of reset
xdoneb DONE doneb VDDL VSS control_inv wn=0.5u wp=1u $ drives the clear and arming gates, about 5 fF

* reset request, setb = not (ENQ and ready and (DONE or not ARMED))
xmsn1 setb ENQ sn1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ three-high stack, 3x the unit width
xmsn2 sn1 ready sn2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ three-high stack, 3x the unit width
xmsn3 sn2 DONE VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ DONE leg of the stack, 3x the unit width
xmsn4 sn2 armedb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ arming leg, same as the DONE leg
xmsp1 setb ENQ VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up, unit width
xmsp2 setb ready VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 $ single pull-up, unit width
xmsp3 setb DONE sp1 VDDL sg13_lv_pmos w=2u l=0.13u ng=1 $ two-high stack, 2x the unit width
xmsp4 sp1 armedb VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1 $ two-high stack, 2x the unit width

* end of reset, W_RST elapsed and DONE and DET low
* DET is in the condition because a reset with DONE already low (the arming reset, or
* any code above 0) can run out its W_RST before the clear has reached DET, at slow.
* ARMED would then rise under a high DET and give a PULSE with no photon.
xdetb DET detb VDDL VSS control_inv wn=0.5u wp=1u $ minimum load on DET
xclr timed doneb detb armok clrb VDDL VSS control_nand4 wn=2u wp=1u $ four-high stack, 4x the unit width
xclrn clrb clr VDDL VSS control_inv wn=0.5u wp=1u $ drives the arming gate only

* RST latch
xlatchq setb qb q VDDL VSS control_nand2 wn=1u wp=1u $ drives the other half only
* The supply-good signal clears the latch as well. A latch that powers up set holds RST
* high with DONE high and never gives the reset shifter its set edge, so the quench and
* the reset would wait on each other for ever.
xlatchqb clrb q GOOD qb VDDL VSS control_nand3 wn=1.5u wp=1.5u $ also drives the output inverter, about 5 fF
xrst qb RST VDDL VSS control_inv wn=1.5u wp=3u $ drives the timer switches (10 fF) and the reset shifter input

* W_RST timer
* The node is precharged fast and discharged through rppd, so W_RST follows the
* passives more than the transistors. The slow RC ramp is squared up by three
* inverters. ready is taken from the second one, so the request is blocked one
* stage before the clear acts, and re-enabled on recovery without the third.
xmtp timer RST VDDL VDDL sg13_lv_pmos w=4u l=0.13u ng=1 $ recharges the 45 fF node within 0.1 ns at slow for the 0.3 ns recovery, 1.2/2.4 row rises into 20 fF in 68 ps (tables/inverter_lv_slow.csv)
xmtn tail RST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ on-resistance about 1.5 kOhm, under 5% of the rppd
xrtimer timer tail VSS rppd w=0.5u l=130u $ about 68 kOhm, W_RST near 3 ns at fast so that the sense zero settles
xctimer timer VSS cap_cmim w=5u l=5u $ 37.5 fF, most of the timer node
xtimer1 timer timer1 VDDL VSS control_inv wn=0.5u wp=1.5u $ sees the slow ramp, kept small so its crowbar is small
xready timer1 ready VDDL VSS control_inv wn=1u wp=2u $ drives the request and the third inverter, about 6 fF
xtimed ready timed VDDL VSS control_inv wn=1u wp=2u $ drives the clear and the arming gate, 5 fF

* arming timer
* A reset with ARMED low is held for 20 ns or more, so that the sense takes its zero
* from whatever state SG powered up in. Resets that count are not held.
xmlp long RST VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1
xmln longtail RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrlong long longtail VSS rhigh w=0.5u l=160u $ about 435 kOhm
xclong long VSS cap_cmim w=8.2u l=8.2u $ 100 fF, 30 ns to the inverter threshold at tt
xlong1 long longdone VDDL VSS control_inv wn=0.5u wp=1u
xlong2 longdone longwait VDDL VSS control_inv wn=0.5u wp=1u
xarmok armedb longwait armok VDDL VSS control_nand2 wn=1u wp=1u

* ARMED latch, set at the end of a reset with EN high, cleared while EN is low
xarm clr ENQ armb VDDL VSS control_nand2 wn=1u wp=1u $ two-high stack, 2x the unit width
xarmed armb armedb armed VDDL VSS control_nand2 wn=1u wp=1u $ drives the latch and the pulse gate
xarmedb armed ENQ armedb VDDL VSS control_nand2 wn=1u wp=1u $ drives the latch and the request

* PULSE gate
* PULSE is held low by por until the supplies are good. ARMED and DET are
* undefined under a threshold or two of VDDL and can come up high together, so the
* gate alone would pass a PULSE with no photon on a ramp with EN high.
xpulseb DET armed pulseb VDDL VSS control_nand2 wn=1u wp=1u $ two-high stack, 2x the unit width
xpulse pulseb por PULSE VDDL VSS control_nor2 wn=1u wp=4u $ two-high stack, 2x the unit width

.ends control
