Sense: a latch with no release point
====================================

The keeper PMOS on SX carried about 6 uA with its gate on DETB_H, more than the
starved side, so once tripped the stage stayed tripped until the clear. With the
cathode back within 27 mV of VDDH, DET_H was still high.

The keeper was first made a copy of the replica (a fixed share of IREP) below the
starved current. The stage then released, but its output swings 2 V on a few uA at
that point, and with the cathode walked back at 77 mV/ns DET_H fell only after the
cathode had returned to VDDH (release 2 to 38 mV, frontend bench at tt, schematic).
The keeper's drain also kicked IREP (see sense-zero-node). The hysteresis is now a
third sense unit with its gate on SG, switched in by DETB_H, so the stage releases
where the sense current is two thirds of its trip current. The bench walks the last
0.3 V of the way back at 1.5 mV/ns, so that it measures the threshold rather than the
output's lag. The release point is now 116 mV at tt, 112 mV at slow and 113 mV at fast,
and the trip point with the cathode pulled at 77 mV/ns is 424, 410 and 449 mV (same
bench, schematic).
