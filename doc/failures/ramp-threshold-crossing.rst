Ramp: threshold inverter out of band at the passive crossings
===============================================================

The threshold inverter's V_M balanced its supply slope against process and
temperature only where the locked corners pair them. Run at ss, -20 C, 1.32 V
with the MIM high, it rose 14.9% and every code came out 25.4 to 26.7% long
(code 1 at 2007.1 ns), and at ff, 85 C, 1.08 V it fell 14%. A threshold that
follows VDDL moves 10% with the supply whatever the process and temperature, so
the worst crossing becomes 1.10 x 1.10 = 1.21 with the MIM.

The threshold is now 3/8 of VDDL from eight equal rhigh units. Our first try
compared the ramp with it in a two-stage PMOS-input comparator on 2 uA. At
code 15 the ramp rises only 4.2 mV/ns, and the comparator's first stage must
lift its output by a threshold from the rail before the second stage moves, so
DONE came 9.7 ns after the crossing at tt (code15_ns = 116.19 in the holdoff
run at tt, a fit of B = 10.6 ns). Four times the current, smaller devices and a
resistive clamp on the first stage still left 4.6 ns.

We went back to an inverter, which draws its crowbar current only while the
ramp passes its threshold, and set its threshold with a servo. The servo, a
single-stage OTA on IREF, sets the header gate of a self-biased replica so that
the replica sits at V_TH. The two inverters of the detector are headed copies
of that replica, so each switches at V_TH.

A first cut drew T1 as single wide fingers. It tripped 13 mV below the replica
at code 1 (scratch run at tt, ILSB at 441.6 mV when DONE rose), because the
narrow replica fingers have another threshold than wide ones. T1 is now four
fingers of the replica's own width, and at code 1 it trips at 455.7 mV, within
1 mV of the replica. At code 15 it trips 9 mV later, which is the lag of the
inverter chain on the fast ramp. That lag is the fixed delay: in the holdoff
run at tt (code1_ns = 1582.8, code15_ns = 107.87) the fit to A/N + B gives
B = 2.5 ns, against 1.3 ns for the old inverter. C_R was set to split the error
between code 1 (-1.1%) and code 15 (+1.1%), and the fixed delay stays an open
item.

At ff, 85 C, 1.32 V with the MIM high the holdoff run then stopped on a
timestep too small at node IREF, at the DONE of code 14. The ramp's discharge
kicks the mirror's gate line through the branches. A 150 fF MIM from the gate
line to VDDL holds it, and the run completes.

The servo's loop gain was checked in a scratch AC run outside CI (the loop
broken at the header gate): 25 dB at DC and 1.9 MHz unity gain at tt, 15 dB and
0.47 MHz at ff, 85 C, 32 dB and 5.3 MHz at ss, -20 C, with 83 to 99 degrees of
phase margin. The finite gain leaves the replica 2.6 to 3.7 mV above V_TH.
