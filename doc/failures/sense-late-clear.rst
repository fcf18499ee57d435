Sense: DET fell after the end of the reset pulse at slow
========================================================

The clear waits for the cathode to be recharged, so its path is long. With a weak
recharge detector (0.3 um by 2 um NMOS) and a 0.6 um PMOS in the first output
inverter, DETB_H took 0.34 ns to rise into its 25 fF, and DET fell 2.70 ns after RST
at slow, which is later than the 2.5 ns reset pulse (frontend bench, scratch run at
slow, DET measured at VDDL/2). A request that is still high when the one-shot
recovers would then fire a second reset.

The detector NMOS was shortened to 1 um and the first inverter widened to 1.2 um and
2 um, which brought DET down 2.50 ns after RST at slow. The wider inverter moved the
trip point up by about 25 mV, which the starved side (1.25 um instead of 1.6 um) and
a larger coupling MIM (46 fF) took back. The later hold PMOS driver in the reset
block slowed the recharge a little, and DET now falls 2.58 ns after RST at slow and
2.23 ns at tt, so at slow it still falls just after a 2.5 ns pulse ends.
