Static trip, attempt 1: keeper stack at half width
==================================================

Row: static_trip (static.trip_mv, 300 to 500 mV) of signoff/tinquell.toml and signoff/crossings.toml, missed at every corner and crossing.

Cause seen in the waveforms: with the cathode walked at 0.25 mV/ns the sense trips on
a fall of about 185 mV at every corner, where the two sense units carry the current of
the starved NMOS (about 6 uA, six times their rest current). The 77 mV/ns trip point of
458 to 498 mV is mostly the time that this current step takes to slew SX over the
first inverter's threshold, about 3.5 ns.

Change: XMKS1, XMKS2 and XMKON at 0.75 um instead of 1.5 um.

Run: the static bench deck at slow on the schematic with a 77 mV/ns walk added before
the slow walk (scratch deck outside CI), then ``signoff sim signoff/tinquell.toml
static --corner slow`` on the extracted front end.

Result: on the schematic the static trip moved from 176.4 to 173.0 mV, the static
release from 123.0 to 134.6 mV and the 77 mV/ns trip from 413.0 to 405.0 mV. On the
extracted blocks the static trip is 184.5 mV and the static release 142.8 mV. The
release is centred in its band, and the trip is not moved. Adopted for the release,
and narrowed further to 0.3 um once the shielded SG crossing had lowered the release
point at 1.5 mV/ns (see the failure note on the sense release and the SG shield).
