Sense trip and release spread
=============================

The trip point of the sense is set by the ratio of the starved NMOS to the sense
PMOS pair, both fed from the replica, and by how well the zero taken in each reset
matches the replica. The release point adds the keeper that joins the pair
once the stage has tripped. None of these is trimmed, so their spread over device
mismatch is recorded here for the error model.

The run is ``make sense-mismatch``: the frontend bench (whole channel) at the slow
corner with 30 fixed-seed mismatch samples (``signoff sim`` with ``--samples 30``), with
quench, sense and reset simulated from their extracted layouts and ramp, mirror and
control from their schematics. The trip point is the cathode fall at which DET_H rises,
with the cathode pulled at 77 mV/ns after the second arming reset. The release point is
VDDH minus the cathode when DET_H falls, with EN low and the cathode walked back at
1.5 mV/ns over its last 0.3 V. The zero error is the worst difference between SG and
the replica node at the end of the seven resets of the bench.

Results
-------

Slow corner (ss, 1.08 V, VDDH 3.0 V, -20 C, V_EX 1.0 V), extracted front end, 30
samples, run on commit 6f7f75d (``signoff sim signoff/tinquell.toml frontend --corner
slow --samples 30 -j 3 --out build/sense-mismatch``, then ``python3 -m tinquell.spread``).

==================  =======  =====  =====  ======  =======  ===========
Figure              Nominal  Mean   Sigma  Lowest  Highest  Budget
==================  =======  =====  =====  ======  =======  ===========
Trip point (mV)     458.3    459.6  7.7    446.6   488.7    300 to 500
Release point (mV)  106.6    112.0  21.0   72.5    164.9    100 to 200
Zero error (mV)     20.3     22.9   6.7    14.6    37.0     30 at most
Quench time (ns)    1.156    1.153  0.009  1.130   1.171    2.5 at most
==================  =======  =====  =====  ======  =======  ===========

Every sample trips inside its window, and the quench time hardly moves. The release
point falls under 100 mV in 8 of the 30 samples, and the zero error passes 30 mV in 5
of them. Which devices set these two misses has not been separated yet. Both misses are open items. The trip point, which the
zero is there to protect, keeps a sigma of 7.7 mV, against 10.5 mV in the run on the
schematic of the earlier sense (wider coupling MIM and stacked keeper since then).
