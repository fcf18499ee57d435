Reset: kick dummy's gate pulled under VSS
=========================================

The kick dummy XMDUM is a 9 um PMOS with source and drain on the cathode. It is on
while the channel is armed, so an avalanche drags its whole channel down with the
cathode, and its gate DUMG follows through the gate-to-channel capacitance. With a
0.3 um pull-down in the dummy's inverter, DUMG went to 0.40 V under VSS and stayed
0.12 V under it for 2.7 ns after the first photon at fast. That put 3.72 V between
PGATE and DUMG across XMKIP and across the dummy's gate and body, 123 mV above VDDH
for longer than 1 ns (frontend bench, signoff sim at fast on the extracted blocks,
hv_stress and hv_stress_rail missed).

The pull-down XMKIN is now 1 um. In a rerun of the same netlist with only that device
changed, the worst sustained level went back to the 3.635 V of the sense's clear node
(35.4 mV above VDDH), and the dummy also turned on sooner, so the kick left on the
cathode after RST_H falls dropped from a 151 mV peak to 114 mV, and from -28 mV to
-15 mV 2 ns later.
