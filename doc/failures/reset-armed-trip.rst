Reset: trip point after 20 us armed over 500 mV at fast with the reset redrawn
==============================================================================

With the reset as drawn now (latch keepers, hold released by DETB_H, supply clear and
the wide cathode line), the armed bench at fast gave a trip point of 518.8 mV after
20 us armed, against 300 to 500 mV, with quench, sense and reset extracted, and 507.2 mV
in the whole CI run on commit c2bae61. The same bench on the drawing before gave
468.8 mV. On the schematic the two versions gave 442.5 and 442.0 mV, and moving the
DETB_H track away from the PHOLD track left 522.0 mV.

The cause was the bench's step, not the drawing. The armed bench ran its 20 us wait at
a 1 ns ceiling, and the pull and the trip were left at that ceiling too. The cathode is
read where DET_H crosses VDDH/2, when the quench has already started to pull it down,
and with steps of up to 1 ns that reading is an interpolation across the start of the
quench. It moved with anything that changed the quench edge, the drawing included. On
the same extracted netlists (signoff sim, and the same run.sp by hand at the old step):

.. list-table::
   :header-rows: 1

   * - Steps through the pull
     - tt
     - fast
   * - 1 ns ceiling (the old bench)
     - 446.0 mV
     - 507.2 mV
   * - breakpoints every 0.1 ns (the bench now)
     - 475.2 mV
     - 475.8 mV
   * - breakpoints every 20 ps
     - 473.7 mV
     - 474.4 mV

The bench now places breakpoints every 0.1 ns from 20 ns before the pull, and allows
10 ns steps through the quiet wait. A 10 ns ceiling from the start failed on 'timestep
too small' at slow during the arming reset, so the first 300 ns keep 1 ns breakpoints.
At slow the bench gives 431.4 mV. The row is met at the three corners.

With the kick dummy on the cathode and the hold PMOS narrowed from 3 um to 0.6 um, the
bench's trip pull was raised from 20 to 22 uA for the dummy's load. The run of the
present design at each corner is in the whole CI run that the README names.
