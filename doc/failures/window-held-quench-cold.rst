Window: a photon held early in the reset quenched late at ss and -20 C
======================================================================

The window bench at the crossings ss, -20 C, 1.32 V and ss, -20 C, 1.08 V (VDDH 3.0 V,
1.0 V of excess bias) found five and seven points, a second photon 4 to 6.5 ns after the
first, where the cathode reached 0.1 V under breakdown 2.50 to 2.52 ns after RST_H fell,
against 2.5 ns. These photons fire while the reset PMOS is still recharging the
cathode, so they are held for the rest of the pulse. After RST_H falls the reset PMOS
turns off through three driver stages, the hold PMOS is still on, and the avalanche at
1 mA has to pull the cathode 0.3 to 0.5 V against the hold's 2.2 kOhm before the sense
trips and the NAND of DETB_H lets the hold go. Photons held later in the reset, and every
photon after it, stay under 2.4 ns there.

Not fixed yet. The first stage of the reset PMOS driver (XMD1P, 1 um) sets the turn-off
edge and could be widened without touching the break before make, which XMD1N sets on
the other edge. The hold could also be released by RST_H falling with a held avalanche
(the cathode below CATHOK) instead of waiting for the trip.
