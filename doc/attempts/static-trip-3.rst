Static trip, attempt 3: less load on SX
=======================================

Row: static_trip (static.trip_mv, 300 to 500 mV) of signoff/tinquell.toml and signoff/crossings.toml, missed at every corner and crossing.

Change: attempt 2 with the first inverter's NMOS XMI1N at 1.2 um instead of 4.8 um,
which takes about 10 fF off SX and should shorten the slew that makes up the lag.

Run: the scratch static deck at slow on the schematic, as in attempt 1.

Result: static trip 319.2 mV, static release 283.7 mV, 77 mV/ns trip 539.0 mV. The lag
fell only from 236 to 220 mV, since the narrower NMOS raises the inverter's threshold
and SX must swing further. At fast the lag on the extracted blocks is about 310 mV.
Both trip bands can be met only if the lag at 77 mV/ns stays under 200 mV at every
corner, and the release band needs a hysteresis of more than 100 mV, which a keeper
that stays under the starved side cannot give in this stage. Not adopted.
