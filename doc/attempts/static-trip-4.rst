Static trip, attempt 4: switched starved side and a light first inverter
========================================================================

Row: static_trip (static.trip_mv, 300 to 500 mV) of signoff/tinquell.toml and signoff/crossings.toml, missed at every corner and crossing. The change had to keep trip_point (77 mV/ns, 300 to 500 mV) and both release rows in band.

Change: the keeper stack was removed and the starved side split in two. XMN (2.4 um, about 4 uA) stayed on, and XMNB (7.2 um, about 12 uA) hung from the cascode's source through a switch XMNW gated by SXB, the output of a new small first inverter (NMOS 0.6 um, PMOS 0.3 um by 1 um). Two more inverters tapered from SXB to DET_H (PMOS 2 um) and DETB_H (NMOS 3 um). The cascode XMNC was widened to 4 um, because at slow it has to pass the whole 16 uA from a 1.08 V gate. The stage then trips where the two units carry about 16 times their rest current, and once SXB falls about 75% of the starved side is switched off, which gives the hysteresis. The block was redrawn with the first two inverters beside the sense units and was clean in DRC and LVS.

Runs: `signoff sim signoff/tinquell.toml static` and `frontend` at slow and fast, first on the schematic (`--schematic`) and then on the extracted blocks, and a scratch copy of the frontend run that stops after the 77 mV/ns walk, for the variants below.

Results:

+----------------------------------------+-------------------+----------------+----------------+
| Figure                                 | Band              | slow           | fast           |
+========================================+===================+================+================+
| Static trip, schematic                 | 300 to 500 mV     | 323.0          | 348.9          |
+----------------------------------------+-------------------+----------------+----------------+
| Static release, schematic              | 100 to 200 mV     | 133.6          | 114.2          |
+----------------------------------------+-------------------+----------------+----------------+
| Static trip and release, extracted     |                   |                | 356.3, 103.7   |
+----------------------------------------+-------------------+----------------+----------------+
| Trip at 77 mV/ns, schematic            | 300 to 500 mV     | 563.8          | 571.4          |
+----------------------------------------+-------------------+----------------+----------------+
| Trip at 77 mV/ns, extracted            | 300 to 500 mV     | 579.6          | 653.1          |
+----------------------------------------+-------------------+----------------+----------------+
| Release at 1.5 mV/ns, extracted        | 100 to 200 mV     | 115.0          | 87.4           |
+----------------------------------------+-------------------+----------------+----------------+
| Sense delay, extracted                 | at most 0.5 ns    | 3.38           | 3.99           |
+----------------------------------------+-------------------+----------------+----------------+
| Quench time, extracted                 | at most 2.5 ns    | 1.82           | 1.19           |
+----------------------------------------+-------------------+----------------+----------------+

The slow-corner extracted figures come from the first drawing, in which SXB and DET_H ran across the whole row; with the inverters moved together the quench time at fast fell from 1.35 to 1.19 ns. The present sense gives 0.88 ns at fast and 1.20 ns at slow.

The static thresholds came into their bands, but the lag at 77 mV/ns stayed at about 300 mV on the extracted blocks, no shorter than with the present sense, so the 77 mV/ns trip left its band at both corners and the quench slowed down. The waveforms of the 77 mV/ns walk at fast show why. When the cathode crosses the static trip, SX is only at 0.16 V. It must climb to the first inverter's threshold, which the hv NMOS sets at about 1.0 V at fast and 1.25 V at slow, however weak the PMOS. On the way the cascode is still in triode, so the sinks' drains (SXC and NSW) rise with SX to 0.44 V and SX carries their capacitance. Their gate-drain capacitance also lifts VBN by 17 mV, which raises the starved current by about half in weak inversion just when SX should rise. The switch acts only once SXB has fallen to about 1 V, too late to help.

Variants on the scratch walk at fast (schematic, 77 mV/ns trip against 629 mV for the change above): a first inverter with a 0.3 um by 10 um load from VDDL and a pull-up switched by DETB_H, 622 mV; VBN's MIM at 9 um instead of 4.5 um, 608 mV; no cascode, 694 mV; a 1 um cascode, 570 mV, but its static trip at slow fell to 269 mV because the cascode then sets the current.

Not adopted: the present sense was kept, so static_trip stays missed and trip_point stays met. The stage needs a first node that does not carry the starved side, for example the units' current mirrored at a light node and compared there with a PMOS current at the replica's density, or a VBN held against the sinks' drain swing.
