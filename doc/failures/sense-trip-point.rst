Sense: trip point too deep and bias pushed by the output
========================================================

The first sense stage set its starved NMOS side at about 12 times the rest current
of the sense PMOS. With a 31 fF coupling capacitor the static trip point (cathode
pulled at 77 mV/ns) came out at 0.60 V of cathode fall at tt, above the 0.3 to
0.5 V window (frontend bench with a slow pull in place of the avalanche, scratch
run at tt). Probing VBN showed a second effect. The rising SX edge coupled through
the gate-drain capacitance of the starved NMOS into VBN, which has only the
diode-connected NMOS to hold it, and VBN rose from 0.84 V to 1.06 V during the
trip. The starved side then grew stronger exactly when the output should have
been rising.

The fix places a 15 fF MIM from VBN to VSS and lowers the starved side to about
4 times the rest current (1.25 um instead of 3.6 um, with a 46 fF coupling MIM). With
the cathode pulled at 77 mV/ns about 5 ns after a reset, the trip point is now
0.38 V at slow, 0.41 V at tt and 0.46 V at fast. Pulled at 19 mV/ns it was 0.28 V at
slow and 0.43 V at fast (with 1.4 um), so the slow corner sits just under the window
when the fall is very slow. Eight mismatch samples at tt, with
1.4 um, spread over 386 to 436 mV.
