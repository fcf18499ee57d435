Held quench, attempt 3: held photon latched until the next reset
================================================================

Row: window_quench_avalanche, as in attempt 1.

Change: attempt 2, with the detector's output made a latch that holds the quench on and
DETB_H low until the next reset has begun its recharge, so that a photon which trips the
detector stays quenched whether or not the sense sees enough of its fall. The reset PMOS
waited for the latch to clear, and the control ended a pulse only on a HELD that rose in
it. The request that had waited for HELD to fall was taken out, since HELD now stays high
into the next reset.

Runs: scratch decks at ff, 85 C, 1.08 V, VDDH 3.0 V, 1.0 V, where every photon of the
pairs tried gave one pulse and the worst was quenched 1.32 ns after its avalanche
(schematic), then a whole `.ci/run` in a clone of the design with the blocks drawn, clean
in DRC and LVS, stopped once the window runs had shown the faults below.

Results: at ff, 85 C, 1.32 V, VDDH 3.6 V, 2.0 V of excess bias a photon 11.5 ns after the
first of its pair gave two firings and one pulse, and every pair after it gave no firing:
with the request no longer waiting, the next reset began before the back latch had
cleared, so the held detector stayed live on a quenched cathode, the latch held the quench
on and the reset PMOS waited for it for ever. At ff, 85 C, 1.08 V, VDDH 3.0 V a photon gave
no pulse. The change was not kept.

The three attempts show the parts that a mend needs, none of them yet at every crossing: a
reset PMOS that lets go once the cathode is back, a detector that sees a photon during the
zero, a way to keep the zero switch from taking a late photon's fall, and an interlock
between a held photon's quench and the start of the next reset.
