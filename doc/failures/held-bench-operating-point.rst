Held bench: forced start lost at the cold corners
=================================================

The held bench started from what was taken as the worst power-up state (the reset latch
set, the sense not tripped, the cathode at VDDH) with .ic, VDDH up and VDDL at 0 V. In
the whole CI run on commit c2bae61 it printed its figures at tt and fast and at the three
hot crossings (0.26 to 0.50 pC, one firing), but at slow and at the four crossings at
-20 C the operating point with those values failed. ngspice then went on from a
transient start that drops the .ic values, and the bench printed an error and no figure.
A transient start with uic stopped at once with 'timestep too small' on the quench gate.

The cause is in the state itself. With VDDL at 0 V the reset's supply clear holds the
latch cleared and RST_H low, and at the cold corners the sense trips while VDDH ramps
(DET_H latches near VDDH 0.62 V), so the quench holds the cathode near 0.76 V. The
forced values asked for a set latch and an untripped sense against both, and at -20 C
the solver found no point that met them.

The bench now reaches its state the way the chip does. VDDH ramps from 0 V over 2 us
with VDDL and EN at 0 V, both latches lean set through .ic while every supply is still at
0 V (as in the power-on bench), and the photon comes 0.5 us after the ramp.
held_charge_supply integrates the avalanche branch from 1 ns before the photon to 40 ns
after it. At tt, slow, fast and five crossings the sense has tripped and the photon meets
a cathode held under breakdown. At ff_hot_low and ff_hot_low_vex2 the sense has not
tripped, and the photon fires and is quenched by the load (0.24 and 0.47 pC).
In the whole CI run on commit d3fc0a1, after the kick dummy, the level set and the new
supply detector, the photon fired and was quenched by the load at tt and slow as well
(0.41 and 0.28 pC) and met a held cathode at fast. Both outcomes are sound, so held_firings allows the one photon at most one firing, which is what
the stimulus gives, and held_charge_supply bounds its charge either way.
