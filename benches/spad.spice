* SPAD bench model

.subckt spad CATH ANODE TRIG FIRED

* junction
CJ CATH ANODE 200f

* avalanche branch
RS CATH AVAL 1k
SAVAL AVAL BREAK STATE 0 avalanche_switch
VBD BREAK ANODE 10

* avalanche state
* The state is a behavioural latch: the trigger closes it only above breakdown, and the
* diode voltage falling below breakdown opens it. It settles in about 10 ps.
BSTATE 0 STATE I = 1m * ((v(CATH, ANODE) < 10) ? -v(STATE)
+ : ((v(TRIG) > 0.6) ? 1 - v(STATE) : ((v(STATE) > 0.5) ? 1 - v(STATE) : -v(STATE))))
CSTATE STATE 0 10f
RSTATE STATE 0 1g
EFIRED FIRED 0 STATE 0 1

.model avalanche_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.ends spad
