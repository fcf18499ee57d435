Count bench: time step collapsed on a clock edge
================================================

The first count and link runs at tt stopped at 127.5 ns with "Timestep too small"
on the VDDL source, at a rising edge of the 200 MHz bench clock. Removing the clock
source let the channel alone run through, and moving the first edge to 1.3 ns only
moved the stop to another edge (151.3 ns). The clock's 50 ps edges put breakpoints
so close to the time points that the channel's own edges asked for that the step
fell to 2.5e-23 s.

The clock now has 100 ps edges, which a bench clock of 200 MHz can have, and both
benches run to the end at tt (count: 19 firings, 18 pulses, no miscount; link: no
symbol error).
