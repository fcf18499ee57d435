hv stress, attempt 2: reset dummy with its drivers at VSS
=========================================================

Row: hv_stress (frontend.stress_v, at most 3.6 V), open at fast, where VDDH is 3.6 V.

Change: beside the hold dummy of the first attempt, a dummy PMOS on CATH driven from an
inverter of PGATE, first 6 um and then 10 um, with the drivers of both dummies pulling
their gates low to VSS, so that the cathode approaches VDDH from below after the reset.

Run: the same cut frontend stimulus at fast on the schematic (scratch deck outside CI),
stress from tinquell.stress.

Result: the 6 um dummy held the cathode at 3.6067 V. The 10 um dummy held it at
3.5998 V, inside the row, but its driver PMOS then saw 3.6514 V for more than 1 ns,
because its gate swings to VSS while its source sits at VDDH. Not adopted.
