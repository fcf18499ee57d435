hv stress, attempt 4: keepers on the reset latch inputs and shielded tracks
==========================================================================

Row: hv_stress (frontend.stress_v, at most 3.6 V), open at fast, where VDDH is 3.6 V.

Cause addressed: the worst sustained level, 3.708 V on the reset latch's XMQBP1 between
QB and RESB, came from RESB sitting above VDDH for about 4 ns after each set edge. RESB
was held only by a weak pull-up, and its track ran between SETB and Q, which kicked it
through about 2.4 fF.

Change: a keeper PMOS on each latch input, turned off by an inverter of the input, 8 um
pull-downs, and the SETB and RESB track drawn between the VSS and VDDL tracks
(doc/failures/reset-latch-input-slip.rst).

Run: ``signoff sim signoff/tinquell.toml frontend --corner fast`` with quench, sense and
reset extracted, stress from tinquell.stress.

Result: the reset latch holds at most 3.605 V and the cathode 3.613 V. The worst
sustained level is now 3.637 V on the sense's clear node (XMZCLR, drain to gate), and
3.632 V on DETB_H, which the sense drives into the quench's NOR and the reset's hold
gate. The level above VDDH is 36.8 mV, inside the 50 mV of the rail row. Adopted, and
the row stays open on the sense's nodes.
