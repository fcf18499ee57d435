Static trip, attempt 2: three times the starved current
=======================================================

Row: static_trip (static.trip_mv, 300 to 500 mV) of signoff/tinquell.toml and signoff/crossings.toml, missed at every corner and crossing.

Change: on top of attempt 1, the starved NMOS XMN at 11.7 um instead of 3.9 um and its
cascode XMNC at 6 um, so that the sense units must carry about 18 uA before the stage
trips.

Run: the scratch static deck at slow on the schematic, as in attempt 1.

Result: the static trip rose to 319.5 mV, but the 77 mV/ns trip rose with it to
555.7 mV, over the 500 mV of trip_point, and the static release to 278.5 mV, over its
200 mV. The lag between the static and the 77 mV/ns trip stayed at 236 mV, because
the extra current also has to be outweighed before SX moves. The half-width keeper
gives only 41 mV of hysteresis at this current. Not adopted.
