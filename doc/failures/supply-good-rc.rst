Control: supply-good RC missed real supply ramps
================================================

The control held EN and PULSE low for about 10 ns after VDDL came up, from an rhigh
resistor into a 100 fF MIM. That works for the 1 to 5 ns ramps of the benches but not
for a real supply, which ramps in microseconds. With EN tied high, a 1 us ramp of VDDL
gave no reset before the first photon, and ARMED set at VDDL 0.30 V. A 20 us ramp gave
one reset at VDDL 0.35 V with VDDH near 1 V, and SG was left 300 mV off the replica.
Nothing looked at VDDH at all.

The RC is replaced by a supply detector (spice/supply.spice), a level detector on each
supply with hysteresis. Each supply is divided down onto the gate of an hv NMOS with a
15 MOhm load, and GOOD is the AND of both, delayed by about 10 ns on its rising edge only.
While GOOD is low the control holds EN low inside, clears its RST latch and holds PULSE
low, so the first reset after the supplies come up is the long arming reset. The static
trip levels are 0.65 to 0.95 V on VDDL and 1.78 to 2.44 V on VDDH over the three corners
(supply bench, schematic), and the power-on bench ramps both supplies over 10 us in
each order with EN tied high.
