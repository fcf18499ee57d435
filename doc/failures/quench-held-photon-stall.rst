Front end: held photon never quenched at ff, 85 C, VDDH 3.0 V, V_EX 2.0 V
========================================================================

At the crossing ff_hot_low_vex2 the frontend bench's held photon (trigger high from 126
to 132 ns) fires at about 129 ns while the reset PMOS holds the cathode at 2.75 V. The
reset ends at 134.2 ns and the sense trips at 135.4 ns, but the cathode stalls at
1.21 V, above the 1.0 V breakdown, from 136 to 137.3 ns, while the reset's hold PMOS is
still on against the quench. The code-0 reset then raises RST_H at 137.8 ns with the
cathode at 1.08 V, so the avalanche never stops. Each later reset recharges a cathode
that is still avalanching, EN falls inside that chain at 150 ns, and the arming-length
reset that follows runs until 172 ns. The release probe's source then held the
latched SPAD at 2.7 to 3.0 V until 381 ns, and the bench printed a release point of
1.1 mV and a zero error of 77.5 mV, neither of which is a sense figure (extracted front
end, ``signoff sim signoff/crossings.toml frontend --corner ff_hot_low_vex2``).

The probe now counts only with RST_H and FIRED low throughout it and each DET_H edge
inside its own part of the walk, so at this crossing the bench prints "release probe
failed" and no release point, and the release_point row of signoff/crossings.toml
fails there. The cause is the hold window of the reset, whose last stage must let go
as soon as the sense trips. It is not mended in the sense.
