Control: slow edge out of the W_RST timer
=========================================

The first timer fed its RC node straight into one inverter, whose output (timed)
drove the clear gate and the arming gate. At slow the RC node falls at only about
0.15 V/ns where the inverter trips, and the ss inverter at -20 C trips well below
VDDL/2. The timed edge took 0.6 to 0.9 ns, the clear gate added another 0.27 ns
on that slow input, and W_RST came out at 3.9 ns at slow against 2.7 ns at tt
(control bench, scratch runs at tt and slow, timer node probed). The slow edge also
let the request and the clear overlap for a while at the end of the arming reset.

A feedback NMOS from the RC node to ground, gated by timed, did not help. At slow
it only turns on once timed is past its threshold, so the node still crawled.

The fix squares the ramp with three inverters and takes ready from the second
one. The request is then blocked one stage before the clear acts, and on recovery
ready comes back without waiting for the third stage. The rppd was shortened from
113 um to 73 um, which gives W_RST = 2.56 ns at slow, 1.76 ns at tt and 1.34 ns at
fast, with recovery within 0.24 ns at slow.
