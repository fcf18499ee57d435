Reset: RST_H rise over 1 ns at slow
===================================

The first set-reset latch drove RST_H from QB through one inverter. A rising RST
then had to pass the set NOR, pull SETB down, raise Q, pull QB down through the
series NMOS of its NAND (which also carried the 6 um output inverter) and only then
raise RST_H. At slow the set NOR alone took 0.25 ns to drive the 4 um hv NMOS, and
RST to RST_H came to 1.08 ns against 1.0 ns (frontend bench, scratch run at slow,
latch nodes probed).

The fix widens the series PMOS of both pulse NORs to 3 um, takes RSTB_H and RST_H
from Q through a taper of two inverters, and leaves QB to the latch. RST to RST_H is
now 0.86 ns rising and 0.92 ns falling at slow.
