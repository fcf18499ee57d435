Reset: cathode above VDDH after the reset
=========================================

At the fast corner VDDH is 3.6 V, which is exactly the stress limit, so every device with
the cathode on one terminal and VSS on another is over the limit for as long as the
cathode sits above VDDH. The reset PMOS kicks CATH to about 3.78 V as it turns off. The
hold PMOS pulls it back with a time constant of about 0.6 ns, but it lets go while CATH
is still about 9 mV high, and its own turn-off adds about 19 mV more. CATH then decays
only through the load PMOS and stays about 25 mV high for tens of ns (frontend bench at
fast, schematic: 3.644 V on the hold PMOS between drain and gate, and 3.628 V on the
quench NMOS between drain and gate). On the extracted blocks the worst device at fast is
the reset latch's XMQBP1 (QB to RESB, 3.708 V). Because the cathode approaches VDDH from
above, a longer hold does not help: the tail of the exponential stays above VDDH for
more than 1 ns.

We tried to make the cathode approach VDDH from below, with dummy PMOS on CATH that turn
on just after the reset and hold PMOS turn off and take back a little more channel
charge than those left. The attempts, all at fast on the schematic, with the frontend
stimulus cut after the first photon and its reset (scratch deck, figures from
tinquell.stress on its waveforms):

=========================================================  ==============
Change                                                     sustained CATH
=========================================================  ==============
none                                                       3.6290 V
longer hold, 1 um hold dummy from an inverter of PHOLD     3.6292 V
plus 6 um reset dummy from an inverter of PGATE            3.6067 V
reset dummy 10 um, drivers low at VSS                      3.5998 V, but 3.6514 V on the driver PMOS
reset dummy 14 um, drivers low at VDDL, faster hold        3.5992 V, CATH ends 9.5 mV below VDDH
=========================================================  ==============

The last version was not adopted. With their gates low the two dummies are on while the
channel is armed and put about 63 fF on the cathode at rest (AC run of the two devices
alone at tt), more than the 60 fF that the whole cathode load may have. It also leaves
other devices a few millivolts over the limit for more than 1 ns: 3.6027 V between VDDH
and CLR on the sense's zero switch, 3.6017 V on the reset latch's Q (its weak pull-ups
let SETB and RESB rise slowly, and the edge couples into Q and QB), and 3.6003 to
3.6005 V on DETB_H in the sense and quench. The reset block stays as drawn, and the
hv_stress row stays open with its best figure (3.644 V on the schematic, 3.708 V
extracted, both at fast). A smaller reset dummy that turns on later, faster latch
pull-ups and a sense clear that settles inside the rails are the next steps.
