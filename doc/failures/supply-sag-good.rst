Supply detector: GOOD stayed high through slow sags
===================================================

A VDDL sag below the detector's level while armed at slow left GOOD high down to
0.6 V. The comparator output al hangs from a 15 MOhm load with a MIM to VDDL, which
holds al down while VDDL falls, so the detector only followed sags slower than a few
microseconds. The same was true of VDDH: in the arming bench a 1 us VDDH sag to 1.5 V
left GOOD high at every corner, and the sense gave PULSEs with no photon while VDDH
came back (two at fast, one at slow).

The set path replica (XRP and XRN) now also catches a VDDL sag, since its output rises
within about 0.1 us once VDDL falls under its level. In the arming bench GOOD falls
at VDDL 0.80 to 0.82 V at slow and 0.65 to 0.70 V at fast on a sag of 0.6 V/us. For VDDH, a small lv
PMOS from VDDL gated by the VDDH tap (XHF) lifts ah as soon as the tap falls well under
VDDL. It is off while VDDH is good, and it raised the static VDDH levels to 2.45 to
2.59 V rising (2.74 V at ss, -20 C, 1.32 V in a scratch run).

The replica has a slow side. With VDDL low its output rose to 2.4 V and took 0.3 to
0.5 us to come back down against the long pull-up's capacitance, so at slow GOOD came
0.33 us after the end of a 10 us VDDL ramp and the poweron bench lost its first photon
after arming (5 pulses for 6 photons). A 5 um diode from that node to VDDL now keeps it
within about a threshold of VDDL. A 1 um diode leaked enough to move the replica's level
at fast by 30 mV. After a 1 ns supply ramp at slow the 300 um pull-up still held the
output up for 0.35 us, and the control bench saw no GOOD in its 150 ns, so the pull-up's
gate went to VDDL, which needs only 100 um for the same current. GOOD now rises 14 to
29 ns after 1 and 5 ns ramps, 0.24 us before the end of a 10 us VDDL ramp at slow, and
before VDDL is back at the end of a sag (scratch runs of the detector alone).

The clamp had two side effects, both seen at tt in the poweron bench, where GOOD rose,
fell 3.5 ns later and started the arming reset twice, leaving a zero error of 281 mV.
The clamped output drives the hv NMOS on ok with only about 1.5 V, and the strong
series pull-up held ok at 0.55 V before the replica had let go, so that pull-up is now
0.5 um long. The hysteresis leg's switch, below its long device, kicked the output up by
0.35 V as GOOD turned it on, so the switch now sits at the output.

The detector's MIM on the VDDH tap (XHCT) was too small for the new PMOS on ah: on a
5 ns ramp the tap came up at 0.2 of VDDH instead of 0.31, and the PMOS read VDDH as low
for about 300 ns after GOOD had risen. At 180 fF the tap follows VDDH in ratio. A first
supply clear replica (a 400 um PMOS) coupled VDDL onto its output and held GOOD low for
microseconds after a 30 ns dip. It was dropped, since the set path replica already lets
go 30 to 110 mV above the supply clear.
