Ramp: threshold inverter lagging the fast ramps
===============================================

The first threshold inverter was 0.5 um / 0.4 um at L = 1 um. At tt it gave
code1_ns = 1623.1 and code15_ns = 110.58, so N times the hold-off grew by 2.2%
from code 1 to code 15, the same as a fixed delay of 2.6 ns. Probing the ramp
showed about 3.7 ns between ILSB crossing V_M and the second inverter switching
at code 15. The long, narrow inverter has a high output resistance, and with
its own drains and the next gate on that node it follows the ramp with a time
constant of about 3 ns. That lag shifts the trip point up by the ramp slope
times the lag, which is 15 times larger at code 15 than at code 1.

T1 is now 2 um / 1.6 um at L = 0.5 um, with the same ratio and nearly the same
V_M over the corners. The fit of the tt run to A/N + B then gives B = 1.3 ns
(about 0.5 ns of it is the remaining lag, 0.2 ns the start of the ramp after
DET and 0.4 ns the gates after the detector), and every code lands within 0.7%
of 1600 ns / N at tt. B is still above the 0.5 ns that the hold-off budget
allows and stays an open item.
