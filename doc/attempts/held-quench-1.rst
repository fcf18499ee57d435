Held quench, attempt 1: reset PMOS released once the cathode is back, held detector on SG
=======================================================================================

Row: window_quench_avalanche (window.avalanche_quench_ns, at most 2.5 ns) of
signoff/tinquell.toml and signoff/crossings.toml, the specification's quench time timed
from the avalanche of every firing of the reset-window sweep. On the circuit as it is,
a photon that fires after the reset has lifted the cathode across breakdown is held by
the reset PMOS until RST_H falls: 6.29 ns at tt (window bench, signoff sim on the
extracted blocks).

Cause: the zero of SG needs about 2 ns with the cathode at VDDH, and while its switch
ties SG to the zero node and RST_H holds the clear, the sense is blind. The reset PMOS
holds the cathode for the whole zero, so a photon then cannot be seen, and the pulse
cannot be cut short without cutting the zero.

Change: in a reset with ARMED high a latch (BACK_H, set from CATHOK) turned the reset PMOS
off once the cathode was back, and a weak hold kept the cathode at VDDH while the zero
settled. A held detector, a light copy of the sense stage on SG (four units against a
starved side, tripping about 0.2 V of SG below the zero), was live for the rest of the
pulse. Its output turned the quench on, opened the zero switch, ended the clear and held
DETB_H low. The control ended the pulse on it once W_RST had run, PULSE was gated by RST
as well, and the reset after a held photon waited for a second timer of about four times
W_RST, because the closed zero switch pulls SG up by up to 0.5 V while the detector trips.
The arming reset was left as it is.

Runs: scratch decks of one photon pair at the corners and crossings, then `signoff sim`
of the window and frontend benches at tt, slow, fast and three crossings on the
schematic, and a whole `.ci/run` in a clone of the design with quench, sense and reset
drawn, clean in DRC and LVS and extracted.

Results:

+------------------------------------------+-----------+-----------+-----------+------------------+
| Figure                                   | tt        | slow      | fast      | worst crossing   |
+==========================================+===========+===========+===========+==================+
| Quench from the avalanche, schematic     | 1.88 ns   | 2.17 ns   | 1.77 ns   | 2.45 ns          |
+------------------------------------------+-----------+-----------+-----------+------------------+
| Charge of a held photon, schematic       | 1.43 pC   | 1.04 pC   | 1.82 pC   | 2.09 pC          |
+------------------------------------------+-----------+-----------+-----------+------------------+
| Zero error, frontend, schematic          | 10.1 mV   | 11.7 mV   | 14.6 mV   |                  |
+------------------------------------------+-----------+-----------+-----------+------------------+

On the extracted blocks the window sweep at ss, -20 C with VDDH 3.0 V and 1.0 V of excess
bias (both VDDL crossings) found a photon in the last nanosecond of the pulse that gave no
pulse of its own (two firings, one pulse), and photons near it took 2.75 to 4.55 ns; at
ff, 85 C, 1.08 V, VDDH 3.0 V, 1.0 V the worst held photon took 2.63 ns, and the run at
ff, 85 C, 1.32 V, VDDH 3.6 V stopped on 'timestep too small' at the quench NOR's stack
node. A photon that fires in the last part of the pulse pulls the cathode down while the
zero switch is still closed, the zero takes most of the fall, and the detector was cut
off when RST_H fell, before it had tripped. The change was not kept.
