Sense layout: DETB_H kicked the replica bias
============================================

A later sense layout ran the replica bias IREP on the track beside DETB_H for about
18 um, with 3.1 fF between them. IREP is a 1 uA diode node, and each edge of DETB_H
lifted it by about 0.3 V. The zero then followed IREP up, and at the end of five of the
seven resets SG sat 295 to 344 mV below the replica (zero error 344.5 mV at tt, signoff
sim, frontend bench of signoff/tinquell.toml, all three blocks extracted).

SG and IREP now run on their own Metal3 lines over the PMOS row, out of the channel, so
no switching track runs beside them and none of their lines crosses one. The zero error
is 8.3 mV at tt, 12.0 mV at slow and 7.9 mV at fast in the same bench.
