Control: arming reset too short for the zero
============================================

The reset that arms the channel lasted one W_RST, about 2.5 ns, and the sense took
its zero from the 1 uA replica. In the whole channel SG sat 0.28 to 0.41 V above the
replica after that reset, so the first trip point came out at 570 to 843 mV of cathode
fall. With EN already high while the supplies came up, ARMED kept its power-up state
and the first reset was a short one as well.

A reset that starts with ARMED low now also waits for a second timer, an rhigh
resistor into a 100 fF MIM, which holds it for 41 ns at tt, 72 ns at slow and 25 ns at
fast (frontend bench, schematic). EN passes through a supply-good gate, an RC of
about 10 ns on VDDL, so a supply ramp with EN high looks like EN rising after it.
The zero error after the arming reset is now under 9 mV at every corner. Every
whole-channel bench now places its first photon after the arming reset, since a
photon inside it is held until it ends.
