Control: PULSE with no photon on a supply ramp with EN high
===========================================================

The count bench takes both supplies down at 990 ns and brings them back from 1020 to
1025 ns with EN held high. At tt, slow and fast the tally counted one stray pulse on
that ramp (at 1023.3 ns at tt). PULSE was taken from DET and ARMED alone, and both
come from gates that are undefined while VDDL is under a threshold or two, so the
ARMED latch and the DET shifter could come up high together. The supply-good RC held
EN low inside the block, but ARMED is cleared by it only once VDDL is high enough for
the latch to switch, which is too late for a pulse during the ramp itself.

The output inverter is now a NOR of pulseb and por, the supply-good signal. por
rises with VDDL while the RC lags behind it, so PULSE is held low through the ramp,
and by the time por falls ARMED has been cleared and waits for the arming reset.
The NOR takes the place of the inverter, so the PULSE path keeps its two stages.

With this change the count bench gives no miscount at any corner (schematic, count
runs at tt, slow and fast). The photon at 1045 ns is counted once when its arming
reset ends, at 1075.1 ns at tt, 1102.7 ns at slow and 1055.2 ns at fast. On the
second ramp PULSE peaks at 29 mV at tt, 30 mV at slow and 35 mV at fast, and on the
first ramp at 133, 165 and 96 mV. The control bench gives every row at tt, slow and
fast (recovery 0.130, 0.237 and 0.081 ns), and every row of the frontend bench at tt
is still met, with the hv stress at 3.34 V as before.
