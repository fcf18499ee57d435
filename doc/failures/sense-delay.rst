Sense: DET_H 3.4 to 3.9 ns after the cathode passes the trip point at 77 mV/ns
=============================================================================

With EN low the frontend bench walks the cathode down at 77 mV/ns and later at
0.5 mV/ns, and times DET_H from the moment the fast walk passes the level at which the
slow walk tripped the sense. On the extracted blocks that delay is 3.61 ns at tt,
3.43 ns at slow and 3.91 ns at fast, and 3.43 to 3.85 ns at the seven crossings, against
0.5 ns (signoff sim of the frontend bench with the kick dummy in place). The slow walk
trips at 198 to 215 mV and the fast walk at 462 to 516 mV, so the stage lags by 250 to
300 mV of cathode fall.

The lag is the slew of SX. Once the units outweigh the 6 uA starved side, the small
surplus current has to lift SX, which carries the 4.8 um gate of XMI1N and about 7.6 fF
of wire, by 1.1 to 1.4 V before DETB_H switches. A photon's fall is much faster, so the
quench time stays at 0.86 to 1.57 ns, but a held photon that starts from a cathode
already near the trip point still waits for the same slew.

Not fixed. Attempt 4 on the static trip (doc/attempts/static-trip-4.rst) took the keeper
and the big gate off SX and switched most of the starved side off from a small first
inverter, and the lag stayed at about 300 mV, because SX then carried the starved side's
drains on their way out of triode and their gate-drain capacitance lifted VBN. The stage
needs a first node that does not carry the starved side.
