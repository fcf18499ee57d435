Power-on: no arming reset with VDDH first at fast
================================================

In the whole CI run on commit c2bae61 the power-on bench at fast ran its second order
(VDDH ramped first, then VDDL, over 10 us each, EN tied high, both latches forced set)
and found no falling RST_H after GOOD rose at 15.79 us. The photon placed while only
VDDH was up did not fire, SG sat 2.28 V away from the replica before the first photon
after arming, and none of the three photons after arming gave a PULSE, so the channel
never armed. Half-way up the first ramp the reset latch was already clear (Q at 50 uV),
so the supply clear had acted. At tt and slow the same order armed, with a zero error
of 6.0 and 8.9 mV, and at fast the first order (VDDL first) armed with 24.8 mV.

The run was the first one with the reset's supply clear and the supply detector
together: each was built and run on its own before. The cause has not been found. The
bench saves too few nodes to tell whether the control never raised RST after GOOD or
RST_H never followed it, so the next step is a rerun of this order at fast with RST,
the detector's output and the reset latch saved. The rows poweron_early_pulses to
poweron_zero_resets stand in signoff/pending.

The cause was the supply detector's VDDL level. It follows the threshold of an hv NMOS,
so at fast it called VDDL good at 0.647 V, while the reset's set pulse needed about
0.83 V to beat the keeper on SETB and the supply clear let go of RESB only at 0.74 V.
The arming reset's one set edge was lost, and with DET and DONE high RST stayed high
for good. GOOD now also waits for a replica of the set path (doc/failures/supply-sag-good.rst),
and the latch sets by level as well (doc/failures/reset-lost-set-edge.rst). In
``signoff sim signoff/tinquell.toml poweron --corner fast`` (reset extracted) both
orders now arm, with 6 pulses for the 6 photons after arming and a zero error of
14.5 mV (VDDL first) and 3.3 mV (VDDH first). GOOD rose at VDDH 2.90 V in the first
order and at VDDL 1.01 V in the second. The photon placed while only VDDH is up still
does not fire, because DET_H latches at VDDH 0.62 V while VDDL is at 0 V and holds the
cathode at about 0.7 V, so poweron_early_firings stays open.
