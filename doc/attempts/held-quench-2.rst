Held quench, attempt 2: held detector kept live past the end of the pulse
=========================================================================

Row: window_quench_avalanche, as in attempt 1.

Change: attempt 1, with the back latch cleared about 1 ns after RST_H falls instead of at
once, so that the detector outlasts the zero switch and sees what is left of a late
photon's fall once the switch has opened. The quench NOR's stack was reordered so that no
node floats while a held photon is quenched. The hold, the cathode-back detector and the
held detector were resized (hold 11 kOhm, detector doubled, faster CATHOK) in the same
step, from scratch decks at the crossings that were slowest.

Runs: `signoff sim signoff/crossings.toml window` at the four crossings with VDDH 3.0 V or
with VDDL at its extremes, on the blocks as drawn for this change, clean in DRC and LVS.

Results: at ff, 85 C, 1.08 V, VDDH 3.0 V, 1.0 V of excess bias the worst held photon took
2.83 ns from its avalanche, and photons at 9.0 and 11.5 ns after the first of their pair
gave two firings and one pulse. After each the bench SPAD stayed in a small avalanche
under the hold and the channel took no further photon for the rest of the pair. At
ss, -20 C, 1.08 V, VDDH 3.0 V the photon at 12.5 ns did the same. Where the detector
trips on a bled fall but the sense does not, the quench drops again when the detector is
released, and the cathode is left at breakdown. The change was not kept.
