Sense trip and release spread
=============================

The trip point of the sense is set by the ratio of the starved NMOS to the sense
PMOS pair, both fed from the replica, and by how well the zero taken in each reset
matches the replica. The release point adds the keeper that joins the pair
once the stage has tripped. None of these is trimmed, so their spread over device
mismatch is recorded here for the error model.

The run is ``make sense-mismatch``: the frontend bench (whole channel, schematic) at
the slow corner with 30 fixed-seed mismatch samples (``signoff sim`` with
``--samples 30``). The trip point is the cathode fall at which DET_H rises, with the
cathode pulled at 77 mV/ns after the second arming reset. The release point is VDDH
minus the cathode when DET_H falls, with EN low and the cathode walked back at
1.5 mV/ns over its last 0.3 V. The zero error is the worst difference between SG and
the replica node at the end of the seven resets of the bench.

Results
-------

Slow corner (ss, 1.08 V, VDDH 3.0 V, -20 C, V_EX 1.0 V), schematic, 30 samples.
These figures come from the sense before its keeper became a stacked pair of units,
its coupling MIM 121 fF and XMI1N 4.8 um wide. The run has not been repeated since.

==================  =======  =====  =====  ======  =======  ===========
Figure              Nominal  Mean   Sigma  Lowest  Highest  Budget
==================  =======  =====  =====  ======  =======  ===========
Trip point (mV)     410.1    410.6  10.5   383.4   431.4    300 to 500
Release point (mV)  112.2    112.3  18.3   72.9    146.7    100 to 200
Zero error (mV)     26.0     28.0   15.4   8.4     71.5     30 at most
Quench time (ns)    0.987    0.987  0.009  0.968   1.012    2.5 at most
==================  =======  =====  =====  ======  =======  ===========

Every sample trips inside its window. The release point falls under 100 mV in 7 of
the 30 samples, and the zero error passes 30 mV in 11 of them. The zero error is
taken against the two-unit replica, so it holds the offset between that replica and
the zero replica as well as the error of the 16 uA sink, which copies a small bias
diode (0.3 by 0.6 um). Which of these dominates has not been separated yet, and both
misses are open items. The trip point, which the zero is there to protect, keeps a
sigma of 10.5 mV.
