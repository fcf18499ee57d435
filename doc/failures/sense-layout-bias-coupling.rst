Sense layout: the clear line kicked the sink bias
=================================================

The first sense layout ran the CLR track beside the VBN track over about 50 um, which
put 7.2 fF between them. VBN biases the 16 uA zero sink, the trickle and the starved
side, and is held only by XCBN (30 fF). Every edge of CLR moved it, and with it the
level that the zero node handed to SG. On the extracted sense the zero error came to
89 mV at tt against 30 mV, the trip point to 276 mV, the release point to 13 mV, and a
5% VDDH step gave a count (signoff sim, frontend bench of signoff/tinquell.toml at tt,
quench, sense and reset extracted).

VBN now runs between VDDH and IREP, and CLR between AZB and VDDH. The same run then
gave a zero error of 9.7 mV, no count from the supply step, a trip point of 533 mV and
a release point of 95.6 mV.
