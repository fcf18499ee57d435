Supply detector: false GOOD on ramps and after a supply dip
===========================================================

The first supply detector read good on a 10 us ramp of VDDL with VDDH still at 0 V, from
VDDL 0.31 V up to 0.75 V at tt. Its comparator outputs (al, ah) hang from 15 MOhm rhigh
loads, which carry about 0.25 pF to the substrate each. On the ramp they lagged far
below VDDL, so the inverters after them read both comparators as tripped. A static sweep
showed nothing, since there the loads have all the time they need.

The same detector gave a stray PULSE at slow in the count bench, whose supplies drop to
0 V for 25 ns and come back in 5 ns with EN high. The delay RC on GOOD had drained only to
0.35 V during the dip. On the way back up, the AND that forms GOOD read that as high at
VDDL 0.8 V, and GOOD went high for about 1 ns while ARMED and DET still held their states
from before the dip.

Each comparator output now has a 150 fF MIM to VDDL, which holds it up with VDDL on a
ramp, and the first inverter after it is NMOS-heavy. The delay capacitor is 10 fF, so
that a dip of 25 ns drains it, and the AND reads the delay node through a weak NMOS, so
it must pass about 0.6 VDDL. The AND's output goodb also has a 50 fF MIM to VDDL, since
in the whole channel at slow it still lagged VDDL through the 5 ns ramp and let GOOD
reach half of VDDL for about 1 ns. In the scratch runs of the detector alone (10 us ramps in
both orders and the count bench's supply dip, at tt, slow, fast and two crossings) GOOD
no longer rises before both levels are reached and shows no glitch after the dip, and
the count bench has no miscount at tt and slow (``signoff sim signoff/tinquell.toml count``,
front end extracted). The
price is a lag on slow ramps: on a 10 us ramp GOOD rises at VDDL 0.92 V (tt) and
1.05 V (slow) in the VDDH-first order, against static levels of 0.81 and 0.95 V, because
the comparator outputs now move more charge near the trip.
