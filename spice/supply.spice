* Tinquell supply detector: GOOD once VDDL and VDDH are both up, with hysteresis

.subckt supply GOOD VDDH VDDL VSS

* VDDL divider
* The comparators are hv NMOS, so VDDL is judged against the threshold that the reset
* shifter's hv NMOS must clear from VDDL. The levels follow that threshold over the corners.
XLT VDDL tapl VSS rhigh w=0.5u l=585u $ 1.7 MOhm
XLB tapl hl VSS rhigh w=0.5u l=1650u $ 4.8 MOhm, about 0.2 uA through the divider at 1.2 V
XLH hl VSS VSS rhigh w=0.5u l=450u $ shorted while VDDL is low, 40 to 60 mV of hysteresis
XLS hl alx VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* The top MIM keeps the tap in ratio on a fast ramp, against the divider's own 60 fF to substrate.
XLCT VDDL tapl cap_cmim w=10u l=10u $ 150 fF

* VDDL comparator
* A resistor load, not a PMOS, because a PMOS load is in weak inversion at low VDDL and
* loses to the NMOS there, which reads as good.
XLN al tapl VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
XLP VDDL al VSS rhigh w=0.5u l=5100u $ 15 MOhm
* The MIM holds al up with VDDL on a ramp, against the 15 MOhm load's own 0.25 pF to
* substrate, which would otherwise leave it low and read as good. The first inverter is
* NMOS-heavy for the same reason.
XLC VDDL al cap_cmim w=10u l=10u $ 150 fF
XLI1N gl al VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLI1P gl al VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XLI2N alx gl VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XLI2P alx gl VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1

* VDDH divider
XHT VDDH taph VSS rhigh w=0.5u l=5550u $ 16 MOhm, 0.14 uA at 3.3 V
XHB taph hh VSS rhigh w=0.5u l=2250u
XHH hh VSS VSS rhigh w=0.5u l=225u $ shorted while VDDH is low, 110 to 170 mV of hysteresis
XHS hh ahx VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XHCT VDDH taph cap_cmim w=11u l=11u $ 180 fF, in ratio with the divider's capacitance to substrate on a 5 ns ramp

* VDDH comparator
XHN ah taph VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
XHP VDDL ah VSS rhigh w=0.5u l=5100u $ 15 MOhm
XHC VDDL ah cap_cmim w=10u l=10u
* The 15 MOhm load lifts ah too slowly for a VDDH sag of a microsecond or two, so this
* PMOS lifts it once the tap falls well under VDDL. It is off while VDDH is good.
XHF ah taph VDDL VDDL sg13_lv_pmos w=0.3u l=1u
XHI1N gh ah VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XHI1P gh ah VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XHI2N ahx gh VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XHI2P ahx gh VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1

* set path replica
* A VDDL level that follows the hv NMOS threshold is not enough: at fast it came at
* 0.65 V, where the reset's set pulse could not beat the keeper and pull-up on SETB. So
* GOOD also waits until a replica of the set pull-down, its gate at VDDL, beats a replica
* of that keeper and pull-up from VDDH, scaled down to about 0.1 uA. The pull-up's gate is
* at VDDL rather than VSS, so that it is 100 um long instead of 300 um: the longer one
* held the output up for 0.35 us after a 1 ns supply ramp at slow. The long pull-down does
* not scale with the reset's devices, so its length comes from static sweeps: the replica
* lets go 60 to 130 mV above the VDDL at which the reset's level set wins, and 40 to
* 90 mV above the point where the reset's supply clear lets go of RESB, at the three
* corners and at ss_cold_hv and ff_hot_low_vex2, so it stands for both.
XRP rs VDDL VDDH VDDH sg13_hv_pmos w=0.3u l=100u
XRN rs VDDL VSS VSS sg13_hv_nmos w=0.3u l=8u
* The switched leg adds 20 to 60 mV of hysteresis once GOOD is high. Its switch sits at
* rs, because below the long device it kicked rs up by 0.35 V as it turned on, and GOOD
* rose twice on a slow ramp.
XRHS rs GOOD rh VSS sg13_hv_nmos w=0.3u l=0.6u
XRHN rh VDDL VSS VSS sg13_hv_nmos w=0.3u l=30u
* The clamp keeps rs within about a threshold of VDDL. Left to rise to VDDH while VDDL
* was low, rs took 0.3 to 0.5 us at slow to come back down against the long pull-up's
* capacitance, and GOOD came that much after the supplies.
XRC rs rs VDDL VSS sg13_hv_nmos w=0.3u l=5u

* both good
* The replica output rises only about a threshold above VDDL, where its hv NMOS on ok
* does not fully outweigh the series pull-up. On a slow ramp at fast ok then reaches the
* next inverter's threshold with rs still near 1.5 V, at VDDL 0.82 V, about 10 mV before
* the replica itself lets go and 90 mV above the level set. A weaker pull-up avoids that
* but delays GOOD by 5 ns after a 5 ns supply ramp at slow, which the benches' arming
* resets cannot spare.
XON1 ok alx VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XON2 ok ahx VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XON3 ok rs VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
XOP1 om alx VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XOP2 ok ahx om VDDL sg13_lv_pmos w=1u l=0.13u ng=1

* rise delay
* GOOD rises 5 to 12 ns after its conditions are met and falls at once. On a fast ramp
* the levels are reached while ARMED and DET still hold their power-up states, and the
* control needs a few ns with GOOD low to clear them. The RC hangs from VDDL, so that a
* short supply dip drains it, and the NAND reads it with a high threshold, so that what
* is left after a dip of 25 ns reads low. The replica holds ok low to the end of a fast
* ramp, later than the levels alone did, so the RC is about half its first value, which
* brings GOOD back 12 ns after the count bench's supply dip at slow as before. It draws
* about 4 uA only while a supply is low.
XDI1N okb ok VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XDI1P okb ok VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1
XDR VDDL dly VSS rhigh w=0.5u l=100u $ about 270 kOhm
XDC dly VSS cap_cmim w=2.6u l=2.6u $ 10 fF, with the rhigh's own about 10 ns
XDN dly okb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XAN1 goodb ok and1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XAN2 and1 dly VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 $ weak, so dly must pass about 0.6 VDDL
XAP1 goodb ok VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XAP2 goodb dly VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1
* The MIM holds goodb up with VDDL, so GOOD low, while a fast ramp is still under way.
XGC VDDL goodb cap_cmim w=5.8u l=5.8u $ 50 fF
XGN GOOD goodb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XGP GOOD goodb VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1

.ends supply
