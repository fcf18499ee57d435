Channel bench: bisection read 1.9999 firings as a miss
======================================================

The first whole run gave a dead time of 5.08 ns at fast, longer than at slow
(4.77 ns). Its log showed the bisection passing at 10 ns and then trying 7.5 ns,
so the pass at 10 ns had been taken as a miss. The deck counts edges as the mean of
an edge vector times its length, which gave 1.99999 at that corner, and the test
asked for exactly 2. The counts are now compared with a margin of 0.5, in the
bisection and in the reset-window sweep. The same corner then bisects to 2.66 ns
(signoff sim, channel bench at fast).
