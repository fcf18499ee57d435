Sense trip and release spread
=============================

The trip point of the sense is set by the ratio of the starved NMOS to the sense
PMOS pair, both fed from the replica, and by how well the zero taken in each reset
matches the replica. The release point adds the keeper that joins the pair once the
stage has tripped. None of these is trimmed, so their spread over device mismatch is
recorded here for the error model.

The run is ``make sense-mismatch``: the static bench and the frontend bench (both the
whole channel) at the slow corner with 30 fixed-seed mismatch samples each
(``signoff sim`` with ``--samples 30 -j 2``), with quench, sense and reset simulated
from their extracted layouts and ramp, mirror and control from their schematics. The
static bench walks the cathode at 0.25 mV/ns with EN low after the arming reset, and
gives the thresholds of the stage. In the frontend bench the trip point is the cathode
fall at which DET_H rises with the cathode pulled at 77 mV/ns after the second arming
reset, the release point is VDDH minus the cathode when DET_H falls with EN low and the
cathode walked back at 1.5 mV/ns over its last 0.3 V, and the zero error is the worst
difference between SG and the replica node at the end of the seven resets of the
bench.

Results
-------

Slow corner (ss, 1.08 V, VDDH 3.0 V, -20 C, V_EX 1.0 V), extracted front end, on the
circuit and drawing of commit 87c8713. ``make sense-mismatch`` ran ``signoff sim
signoff/tinquell.toml static --corner slow --samples 30 -j 2 --out
build/sense-mismatch-static`` and then stopped on the missed static_trip row, so the
frontend half (the same command for the frontend bench into ``build/sense-mismatch``)
was run by hand. The target now goes on past a missed row. The static bench took 567 s
and the frontend bench 2081 s on 2 cores.

===================  =======  =====  =====  ======  =======  ===========  =======
Figure               Nominal  Mean   Sigma  Lowest  Highest  Band         Samples
===================  =======  =====  =====  ======  =======  ===========  =======
Static trip (mV)     180.7    179.5  18.3   143.5   214.1    300 to 500   29
Static release (mV)  145.3    143.5  20.7   99.1    181.6    100 to 200   29
Trip point (mV)      452.7    453.7  7.3    439.2   467.3    300 to 500   30
Release point (mV)   116.6    114.7  23.6   60.3    157.9    100 to 200   30
Zero error (mV)      16.6     20.7   11.6   9.0     59.9     30 at most   30
Quench time (ns)     1.131    1.133  0.010  1.113   1.162    2.5 at most  30
===================  =======  =====  =====  ======  =======  ===========  =======

Sample 27 of the static bench stopped at 18 ns, in the arming reset, with "timestep
too small" on the quench node QON, and printed no figure, so its figures come from 29
samples. ``tinquell.spread`` refuses a run with a sample missing, so the static
figures of the table were taken with its ``figures`` and ``spread`` functions over the
29 logs that have them.

The static trip point is under its band in every sample, as it is at every corner
(three attempts are recorded in doc/attempts/static-trip-1.rst to -3.rst). The static
release is inside its band in 28 of the 29 samples, and sample 9 is at 99.1 mV. At
77 mV/ns every sample trips inside its band, with a sigma of 7.3 mV, because most of
that figure is the stage's slew, which mismatch hardly moves. The release at 1.5 mV/ns
falls under 100 mV in 7 of the 30 samples (lowest 60.3 mV in sample 9) and the zero
error passes 30 mV in 4 (highest 59.9 mV, also sample 9). Sample 9 has the lowest
static trip and release as well, so one mismatch draw moves the whole stage there, and
which devices set it has not been separated. These misses are open items. The record
on the sense before its keeper and zero switch were changed (commit 6f7f75d) had the
release under 100 mV in 8 samples (lowest 72.5 mV) and the zero error over 30 mV in 5
(highest 37.0 mV), with a trip sigma of 7.7 mV.
