Sense: zero node disturbed by its own sink
==========================================

The wide zero replica (16 units at 16 times the replica current) is sunk only from
RST until the switch opens, so its sink turns on and off with every reset. The first
version mirrored the sink from VBN with 32 copies of the 2 um bias NMOS. Turning the
sink on drew about 9 fC of channel charge from VBN, which pulled VBN from 0.74 to
0.63 V, and the diode on VBN needs tens of nanoseconds to restore it. The zero node
settled only slowly through the arming reset and ended 40 mV above the replica, and
after the switch opened SG sat 57 mV above it (frontend bench at tt, schematic). The
sense output edges did the same through the drain of the wider starved NMOS, and the
replica-biased keeper kicked IREP by 50 mV through its own drain when the clear pulled
SX down.

Every NMOS on VBN now has L 0.6 um, so the sink draws a quarter of the charge. VBN has
a 30 fF MIM, the starved side is cascoded with its gate at VDDL, and the hysteresis
unit takes its gate from SG instead of IREP. With L 0.6 um the sink runs at a higher
drain voltage than the bias diode, so 16 copies give the 16 uA. Short resets still
left 30 to 60 mV, because the zero node starts about 0.18 V high from its trickle. The
W_RST timer was lengthened from about 2.5 to 4 ns at slow, which the dead time can
afford. The worst zero error over the seven resets of the frontend bench is now
27.2 mV at tt, 26.0 mV at slow and 25.9 mV at fast, the held photon's reset being
the worst (schematic).
