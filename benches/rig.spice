* Channel test rig: the channel with its SPAD, reference and pin drivers
.subckt rig VDDHQ VDDHS VDDHR VDDL TRIG EN CODE0 CODE1 CODE2 CODE3 PULSE FIRED CATH

Xchan CATH VDDHQ VDDHS VDDHR VDDL 0 IREF CODE0_PIN CODE1_PIN CODE2_PIN CODE3_PIN EN_PIN PULSE
+ channel
Xspad CATH ANODE TRIG FIRED spad

* anode bias
Vanode ANODE_SOURCE 0 {vddh - 10 - vex}
Ranode ANODE_SOURCE ANODE 50

* bench reference
Iref IREF 0 1u
Rref IREF 0 100meg

* pin drivers
Ren EN EN_PIN 1k
Rcode0 CODE0 CODE0_PIN 1k
Rcode1 CODE1 CODE1_PIN 1k
Rcode2 CODE2 CODE2_PIN 1k
Rcode3 CODE3 CODE3_PIN 1k

* counter input
Cpulse PULSE 0 5f
.ends rig
