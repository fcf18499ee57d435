Mirror: a change from code 0 to 15 came short
=============================================

At fast a DET rising 50 ns after the pins went from code 0 to code 15 gave a hold-off
of 84.8 ns against the steady code 15 of 107.6 ns (whole CI run on commit c2bae61,
schematic mirror). The units were switched off at code 0, so the node between each
cascode and its switch collapsed to VDDL. When the 15 units were switched on at once,
their cascodes took that charge from the shared gate line, which fell from 0.994 to
0.934 V and was still 28 mV low 50 ns later. A larger gate capacitor only slowed the
recovery, and a follower on the gate line at about 1 uA would settle no faster than
the diode does.

An idle unit is now steered into a dummy drain at VSS by a second switch driven from
the complement of its code bit, so its cascode never leaves saturation and a code
change moves almost no charge onto the gate line. The same bench at fast now gives
107.59 ns against 107.61 ns steady, 0.02% apart (signoff sim, holdoff bench at fast,
schematic). The cost is the current of the idle units, up to 15 LSB (5.6 uA) at code 0.
