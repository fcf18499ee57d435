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

With the kick dummy on the cathode and the hold PMOS narrowed from 3 um to 0.6 um, the
armed bench at fast gives 485.5 mV after 20 us armed (signoff sim, quench, sense and
reset extracted), against 484.4 mV on the first pull after EN in the frontend bench of
the same netlists, and SG sits 23.4 mV under the replica after the wait (23.2 to 23.5 mV
before). The wait no longer moves the trip point. The 3 um hold PMOS turned off through
its slow last stage over about 2 ns after the zero had been taken, and its channel
charge was five times that of the present one, which makes its turn-off the likely
source of the shift. It was not probed on its own before it was replaced.
