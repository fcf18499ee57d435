Reset: a lost set edge left the channel quenched for good
=========================================================

The reset latch was set only by the short pulse that the rising edge of RST makes on
XMSET. At fast with VDDH up first, the supply detector called VDDL good at 0.647 V,
where that pulse pulled SETB only to 2.81 V against its keeper, so the latch never set.
RST then stayed high with DET and DONE high, since the control ends a reset only once
DET has fallen, and DET falls only in a reset. Toggling EN did not help, because EN low
only blocks new requests. The same state came after a slow VDDL sag at slow, where the
sense tripped with no photon near 0.71 V and its reset's set edge was lost.

The latch now also sets by level. Once RST has been high for three stages of the edge
delay line, a weak lv NOR raises LSQ, which drives a pull-down on SETB (XMLS, 15/0.6 um,
wider than XMSET so that it wins at a lower VDDL). Q pulls LSQ down as soon as the latch
has set, so in a normal reset it never acts, and the supply clear holds LSQ low while
VDDL is under its level, because with both latch inputs low Q and QB are both high and
the reset PMOS turns on. In static sweeps of the set path the level set beats the
keeper at VDDL 0.79, 0.83 and 0.73 V at tt, slow and fast (0.86 and 0.69 V at ss_cold_hv
and ff_hot_low_vex2), 40 to 100 mV under the edge.

The arming bench (``signoff sim signoff/tinquell.toml arming``, reset extracted) forces
the loss from the stimulus: a 30 ns VDDL dip to 0.75 V starts just after a photon's
PULSE, so that its reset's set edge comes inside the dip, and GOOD stays high through
it. With the first set path replica in the supply detector RST_H rose 33 to 35 ns after
RST, as VDDL came back and the level set acted. With the final replica the step of VDDL
back up lets GOOD fall at tt and slow, so RST_H rises 48 and 57 ns after RST, after a new
arming reset, while at fast the level set still completes the set 33 ns after RST. The
next photon is counted once either way. A second dip to 0.7 V
with EN low for 10 ns inside it gives the same result.

The level set answers RST because RST is the recharge request as long as the arming
reset has no blind phase. Once that phase is built, the tap must move to the request
for the recharge, since a set by level in the blind phase would hold a photon at
1.71 mA.

The level set's three hv NMOS sit between the tie bar and XMSET, which lengthened the
nets that cross from the lv gates, and RST to RST_H grew by 0.15 ns on the rising edge
and 0.12 ns on the falling one at fast (the layout notes give the figures). In a normal
reset Q holds LSQ low through the weak pull-up, about 10 uA for the rest of the pulse
(7 to 13 uA over the corners, scratch operating points).
