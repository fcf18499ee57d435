Control: ARMED rose under a high DET
====================================

With the count bench toggling EN inside a code-15 hold-off at slow, the arming reset
that followed EN ended on W_RST alone, because DONE was already low. The front end
clears DET about 2.7 ns after RST rises at slow, which is after W_RST (2.57 ns). ARMED
was set at 128.9 ns while DET was still high until 129.2 ns, so PULSE gave a 0.3 ns
pulse with no photon behind it.

RST now ends only when W_RST has elapsed and both DONE and DET are low, and ARMED is
set from the same condition. At code 0 this changes nothing, since DONE follows DET.
The control bench gives the same figures as before at slow (W_RST 2.57 ns, recovery
0.24 ns, no second reset), and the count bench at slow has no miscount.
