Reset: reset time over 3 ns with slow transistors at 85 C and both supplies at their minimum
============================================================================================

With slow transistors, passives wcs, 85 C, VDDL 1.08 V, VDDH 3.0 V and 1.0 V of excess
bias, RST to the cathode back within 10% of V_EX took 3.04 ns against 3 ns (signoff sim of
the frontend bench at the crossing ss_hot_low, quench, sense and reset extracted). No
crossing had paired slow transistors with 85 C, and the slow corner is cold (2.50 ns there).

Cause: RST to RST_H took 2.06 ns. At 85 C and 1.08 V the gate of the 8 um set pull-down
XMSET is only about 0.4 V over threshold, so SETB took 0.53 ns to fall to VDDH/2, and the
1 um latch pull-up then took 0.58 ns to raise Q against its 5.5 um of gates and 12 fF of
track. Q drove the 1 um output inverter, 0.34 ns more to RSTB_H. The first inverter of the
delay line took 0.21 ns, with about 20 fF of track on RSTN1 to the level clear. RST_H to
the cathode back was about 1 ns (probed nodes of the same run).

Fix: XMQP1 widened from 1 to 2 um, the output inverter from 1 and 2 um to 2 and 4 um, and
RSTN1's inverter doubled. The latch's pull-down pair and XMQBP1 were widened with them, so
that the falling edge speeds up as well. In the whole CI run on commit e218024 RST to
RST_H is 0.99 and 0.95 ns rising and falling at tt, 1.42 and 1.24 ns at slow and 1.69
and 1.53 ns at ss_hot_low, and 1.50 and 1.21 ns at ss_cold_hv, so RST_H is up to 0.29 ns
wider than RST, against 0.21 ns before (1.77 and 1.56 ns at ss_cold_hv in the CI run on
commit b862f54).

XMQP1 was first made 3 um. In a harness of the extracted reset alone at ss_hot_low that
gave 1.59 ns rising, but in the whole CI run on commit b118254 the power-on bench at
fast with VDDH first never raised RST_H for its arming reset: at VDDL 0.83 V the level
set pulled SETB only to about 1.96 V, Q rose to 0.7 V, and XMLQQ, whose gate is Q, took
LSQ down before the latch flipped, so Q stayed part-way up for over 1 us and the photons
after it gave 3 pulses of 6. With XMQP1 back at 1 um, or at 2 um, the same run sets the
latch 0.80 and 0.96 us after GOOD rises (scratch reruns of that power-on run with each
drawn reset). At 2 um the harness gives 1.69 ns rising and 1.53 ns falling at
ss_hot_low.

The frontend bench at ss_hot_low now gives a reset time of 2.67 ns (signoff sim, quench,
sense and reset extracted, the reset redrawn and clean in DRC and LVS). The power-on run
at tt with the 2 um pull-up then stopped on 'timestep too small' at the quench's NOR with
VDDL ramped first; the bench now carries the 1 TOhm shunt and 0.3 fF on every node of the
arming bench, and its rows are met at tt, slow and fast (signoff sim of the poweron bench).
