Window: photons in and just after the reset quenched late at 1.0 V of excess bias
===================================================================================

The window bench at the crossings ss, -20 C, 1.32 V and ss, -20 C, 1.08 V (VDDH 3.0 V,
1.0 V of excess bias) found five and seven points, a second photon 4 to 6.5 ns after the
first, where the cathode reached 0.1 V under breakdown 2.50 to 2.52 ns after RST_H fell,
against 2.5 ns. These photons fire while the reset PMOS is still recharging the
cathode, so they are held for the rest of the pulse. After RST_H falls the reset PMOS
turns off through three driver stages, the hold PMOS is still on, and the avalanche at
1 mA has to pull the cathode 0.3 to 0.5 V against the hold's 2.2 kOhm before the sense
trips and the NAND of DETB_H lets the hold go. Photons held later in the reset, and every
photon after it, stay under 2.4 ns there.

At ff, 85 C, 1.08 V (VDDH 3.0 V, 1.0 V of excess bias) 21 points failed, with up to
2.84 ns: the photons held by the reset and those in the 3.5 ns after RST_H falls, while
the hold PMOS is still on. The hold's 2.2 kOhm against R_S leaves an equilibrium fall of
about 0.69 V at 1.0 V of excess bias, and the trip point there is 0.49 V, so the cathode
creeps up to the trip. Releasing the hold on DETB_H removes the stall of the 2.0 V case
but not this approach to the trip.

Not fixed yet. The hold must let go before the sense trips, for example on a cathode
detector of its own in the reset block that sees the first 0.1 to 0.2 V of fall, or it
must be weaker, which costs the cathode settling after the reset. The first stage of the
reset PMOS driver (XMD1P, 1 um) sets the turn-off edge for a held photon and could be
widened without touching the break before make, which XMD1N sets on the other edge.

The hold is now a 0.6 um PMOS (about 11 kOhm), and the kick that it used to take up is
cancelled at its source by a dummy on the cathode (see "Reset: kick dummy's gate pulled
under VSS"). Its equilibrium fall against R_S at 1.0 V of excess bias is far below the
trip point, so the held avalanche pulls the cathode through the trip without a stall.
The window bench now finds no slow firing at ff_hot_low (49 points, 41 firings),
ss_cold_low (52 points, 43 firings), ff_hot_low_vex2 and ss_cold_low_vex2 (signoff sim
of the window bench at each crossing, quench, sense and reset extracted).
