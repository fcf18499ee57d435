Benches: 'timestep too small' after the merge of the kick dummy, the level set and the new supply detector
=========================================================================================================

In the whole CI run on commit 32c6e0b three runs stopped on 'timestep too small' and gave
no figure: the armed bench at tt (51.7 ns, in the arming reset, at the quench's NOR node
QON), the power bench at fast (39.4 ns, the same node) and the holdoff bench at the
crossing ff, 85 C, 1.32 V, VDDH 3.6 V (the code 14 run, 1.638 us, at DET as the ramp
ended). Each stop came back when the run folder's deck was rerun by hand. The same decks
with 0.3 fF from every node to ground (``.option cshunt=3e-16``) ran through: 431.3 mV
for the armed trip at tt, 10 counts and 193.7 uW at fast, and every code with a change
from code 0 within 0.044% of code 15 at that crossing. The arming bench had met the same
stop at the quench's NOR and carries the same option.

The stops are numerical, and their cause inside the solver was not analysed. The option is set in
the three decks that stopped, not in the configuration, so that the figures of every
other bench stay those of the runs that passed.

In the whole CI run on commit d831ca1 the holdoff bench with the 0.3 fF alone stopped
in the same way at fast (1.634 us, at IREF). With a 1 TOhm shunt beside the 0.3 fF
(``.option rshunt=1e12 cshunt=3e-16``, as in the arming bench) its deck ran through at
tt, slow, fast and the four passive crossings (signoff sim of the holdoff bench), and the
whole CI run that the README names includes it.
