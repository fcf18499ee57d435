Reset: trip point after 20 us armed over 500 mV at fast with the reset redrawn
==============================================================================

With the reset as drawn now (latch keepers, hold released by DETB_H, supply clear and
the wide cathode line), the armed bench at fast gave a trip point of 518.8 mV after
20 us armed, against 300 to 500 mV, with quench, sense and reset extracted. The same
bench on the drawing before gave 468.8 mV. At tt and slow it gives 448.6 and 433.8 mV.
On the schematic the two versions give 442.5 and 442.0 mV, and the cathode at rest
(3.5926 V) and SG against the replica after the wait (-23.2 and -23.5 mV) are the same
in both extracted runs, so the shift comes from the drawing and not from the zero. The
first pull after EN in the frontend bench did not move (498.4 mV against 498.5 mV).

Not fixed yet. Moving the DETB_H track away from the PHOLD track left 522.0 mV, so that
coupling is not the cause. The next step is to compare the extracted netlists of the two
drawings for new capacitance on CATH, DETB_H and the hold nodes, and to probe PHOLD and
the hold PMOS current during the pull.
