hv stress, attempt 1: longer hold with a hold dummy
===================================================

Row: hv_stress (frontend.stress_v, at most 3.6 V), open at fast, where VDDH is 3.6 V.

Change: the hold PMOS of the reset block kept on for longer, and a 1 um dummy PMOS on
CATH driven from an inverter of PHOLD, so that it turns on as the hold PMOS turns off
and takes back the channel charge that the hold PMOS leaves on the cathode.

Run: the frontend stimulus cut after the first photon and its reset, at fast on the
schematic (scratch deck outside CI), with the stress read by tinquell.stress from its
waveforms.

Result: the cathode held 3.6292 V for more than 1 ns, against 3.6290 V without the
change. The cathode approaches VDDH from above, so a longer hold only moves the tail of
the exponential, and the 1 um dummy is too small to cancel the turn-off charge. Not
adopted.
