Reset: cathode lifted above VDDH at turn-off
============================================

In the first reset block the 40 um reset PMOS was switched off by a fast driver as
soon as RST_H fell. Its channel charge and gate-drain overlap went into the
cathode node, which has about 260 fF on it, and lifted CATH to 3.54 V at tt, 0.24 V
above VDDH. Only the load PMOS brings the cathode back, and its resistance at that
small voltage is about 175 kOhm, so the step decayed with a time constant of about
45 ns. The sense had already taken its zero, so SG sat 0.27 V above IREP for the
next 20 ns and the first trip point moved by about 0.35 V of cathode fall
(frontend bench, scratch run at tt, CATH and SG probed after the initial reset).

A slower turn-off edge alone only halved the step. The fix adds a 3 um hold PMOS in
parallel. Its gate follows RST_H through a delay of about 2 ns (two inverters into
10 fF MIMs), so it stays on after the reset PMOS is off and takes up the charge with a
time constant of about 0.4 ns. A weak inverter then turns it off over about 2 ns,
which keeps its own step small. What is left on CATH is about 25 mV at tt, and it
decays through the load PMOS. A first version with a 6 um hold PMOS and a 0.7 ns
delay left 33 to 43 mV, because the hold PMOS let go before the step had settled.
The switch of the sense still opens one gate after RST_H falls, before either PMOS
turns off, so an avalanche that fires during the pulse is still seen.

A strong hold fights every avalanche that fires while it is on (see "Reset: hold PMOS
fighting the quench"), so the kick is now taken back at its source. A 9 um dummy PMOS
with source and drain on the cathode turns on from an inverter on PGATE once the reset
PMOS is off, and the hold is a 0.6 um PMOS of about 11 kOhm that takes up what is left.
A dummy switched in antiphase with the reset PMOS would have to match its edge within
about 15 ps at every corner, while one that waits for PGATE only has to take back the
right charge. After RST_H falls the cathode now peaks 109 to 114 mV above VDDH (more than
30 mV above it for 0.65 to 0.73 ns), sits 3 to 15 mV under VDDH 2 ns later and within
4 mV of it after 5 ns (frontend bench at tt, slow and fast, blocks
extracted). The dummy adds about 30 fF to the cathode while the channel is armed, which the quench
and reset rows carry, and the trip pulls of the frontend and armed benches were raised
from 20 to 22 uA to keep their rate (73.3 mV/ns over the first nanosecond at all three
corners).
