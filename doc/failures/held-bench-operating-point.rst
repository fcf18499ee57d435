Held bench: forced start lost at the cold corners
=================================================

The held bench starts from the worst power-up state (the reset latch set, the sense not
tripped, the cathode at VDDH) with .ic, VDDH up and VDDL at 0 V. In the whole CI run on
commit c2bae61 it printed its figures at tt and fast and at the three hot crossings
(0.26 to 0.50 pC, one firing), but at slow and at the four crossings at -20 C the
operating point with those values failed. ngspice then went on from a transient start
that drops the .ic values, the bench found RST_H low or the cathode down at the start
and printed an error and no figure, as it must, and the photon did not fire.

A transient start with uic instead stopped at once with 'timestep too small' on the
quench gate at ss_cold_high. The forced state has to be reached in the transient
instead, for example by a set pulse into the latch at the start of the run, before the
rows held_charge_supply and held_firings can be met at the cold corners. They stand in
signoff/pending.
