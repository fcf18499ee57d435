Reset layout: long tracks missed reset_time at slow
====================================================

The first reset layout placed every device in one row, lv PMOS and NMOS first and
then the hv NMOS and hv PMOS in groups, with one Metal3 track for each net in a
channel below and every track drawn from the left edge of the block. The extracted
reset carried 15 to 31 fF of wiring on its latch and driver nets (Q 31 fF, PGATE 25 fF,
RESB 22 fF, SETB 17 fF), and 36 fF on the cathode. The 20 uA pull-ups of the latch then
took RST to RST_H from 0.73 to 1.59 ns rising and from 0.79 to 4.46 ns falling at tt, and
reset_time came to 2.67 ns at tt and 3.36 ns at slow against 3 ns (signoff sim, frontend
bench of signoff/tinquell.toml with quench and reset extracted).

The redrawn blocks place each PMOS above its NMOS, across a shared channel, put the
sources on the well-tie rails and the ring, and let nets whose spans do not overlap
share a track. The same nets now carry 4 to 10 fF (Q 10.5 fF, PGATE 8.3 fF, RESB 7.0 fF,
SETB 4.6 fF), the cathode 4.7 fF, and reset_time is 1.59 ns at tt, 1.97 ns at slow and
1.42 ns at fast.
