Control bench: armed DET inside the arming reset at slow
=========================================================

The control bench was moved onto the real ramp at code 0 and the reset block,
with DET driven at its pin through 1 kOhm. Its first timeline placed the armed
DET at 90 ns and measured from 85 ns, which the short arming reset of the first
control allowed. With the arming reset of 20 ns or more, the control run at slow
measured a W_RST of -6.4 ns: the arming reset still ran until 85.4 ns, so the
falling edge that the measure found was the arming reset's own, and the
late-DONE runs got a DET fall before its rise.

The armed DET now comes at 130 ns and every measure starts at 120 ns, after the
longest arming reset (75 ns from EN at 20 ns). The bench also checks that RST is
low at 125 ns and fails otherwise, so a longer arming reset shows as a failed
run rather than as a wrong width.
