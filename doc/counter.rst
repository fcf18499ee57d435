Symbol-window counter
=====================

The counter turns the channel's PULSE into one on-off keyed decision per symbol
window. It counts PULSE edges over ``window`` clocks of the 200 MHz bench clock and
then registers the count, the decision ``count >= threshold`` and a one-clock
``valid``. The RTL is ``rtl/counter.sv``. In the whole-channel benches it runs in
ngspice through d_cosim (``make counter`` builds ``build/counter/counter_cosim.vvp``
with the wrapper ``benches/counter_cosim.sv``).

Ports
-----

========== ========= ===== =======================================================
Port       Direction Width Function
========== ========= ===== =======================================================
clk        in        1     counter clock, 200 MHz (5 ns)
rst_n      in        1     reset, asserted low at once, released on clk
pulse      in        1     the channel's PULSE, counted on its rising edge
window     in        8     window length in clocks, 0 for 256
threshold  in        8     decision threshold
count      out       8     edges in the last window, saturated at 255
decision   out       1     ``count >= threshold`` for the last window
valid      out       1     high for the one clock after a window ends
========== ========= ===== =======================================================

Every output is registered on clk. count and decision hold their values until the
next window ends.

Operation
---------

PULSE edges can come closer together than the clock period, so PULSE itself clocks
a 3-bit Gray counter. The clk domain samples the Gray value through two flip-flops,
converts it to binary and adds the difference from the previous clock to the running
total. Only one bit of the Gray value changes on each edge, so a sample taken while
an edge lands is either the old or the new value. The difference is taken modulo 8,
so at most seven edges may arrive in one clock period. The channel's dead time keeps
PULSE well below that. An edge reaches the total at the third rising clk edge after
it arrives (two to three clock periods), and the bench's reference model has the
same latency.

The total saturates at 255 and never wraps. A clock tally runs from 0 in each
window, and the window ends on the clock where the tally reaches ``window - 1`` or
more. On that clock the total (with the last clock's edges) goes to ``count``,
``decision`` is set from the ``threshold`` present on that clock, ``valid`` rises for
one clock, and total and tally restart from 0. A window of 0 gives a last clock of
255 and so lasts 256 clocks.

``window`` may change at any clock. Raised, or lowered to a value above the clocks
already run, it moves the end of the running window. Lowered to the clocks already
run or below, it ends the window at the next clock with the count gathered so far.
An earlier version compared for equality and let such a window run on through 255
(failure note "Counter: a shortened window ran on through 255").

rst_n clears every register at once, the Gray counter included, with no clock
edge. Its release goes through two flip-flops, so counting starts at the second
rising clk edge after rst_n rises, and edges before that are not counted. The Gray
counter is released by the same synchronised reset, because PULSE is no free-running
clock to synchronise a release with. An edge that lands on the release itself can
flip only bit 0 and is either counted or lost.

Bench
-----

``tb/counter_tb.sv`` drives the RTL and the reference model ``tb/counter_model.sv``
with the same stimulus and compares every output on every clock, 0.2 ns after the
rising edge. The model is written in plain integers: it counts every PULSE edge
after its own two-clock release, samples that tally through two clocks, saturates
with a comparison and ends the window with the rule above. The stimulus runs one
clock at a time and sends up to seven PULSE edges 0.6 ns apart inside the period,
clear of both clock edges, so the expected count never depends on a race. Window
and threshold change between edges, never on a clock edge. Random choices come from
``$random`` with the fixed seed 1. ``tb/run.sh`` compiles and runs the bench in
Icarus and prints the figures only when the plan ended with its closing line. A
missing tool, a compile error, a watchdog stop at 1 ms or an early end gives a
non-zero exit.

The plan holds these cases, in order:

============================== ==========================================================
Case                           Stimulus
============================== ==========================================================
reset at power-up              rst_n falls with window and threshold unknown and clk
                               stopped, and every output must be 0 before any edge
release gap                    four edges between rst_n rising and the synchronised
                               release, which must not count
short windows                  window 10, threshold 3, 0 to 3 edges a clock
fast pulses                    7 edges in every clock, then 2 to 6
saturation                     window 100 and window 0 (256 clocks) at 7 edges a clock
threshold 255                  window 255 with one edge every clock (count 255, decided
                               1), then with one clock a window left empty (254, 0)
threshold 0                    window 5 with no edge (count 0, decided 1)
window of 1                    valid on every clock, thresholds 0, 255 and 4
window cut below the run       200 cut to 20 after 100 clocks, to 31 and to 1 after 30,
                               each to end at the next clock
window moved ahead of the run  200 cut to 50 after 10 clocks, 20 raised to 60, 20 raised
                               to 0 (256)
reset in a running window      rst_n falls mid-period with edges arriving, outputs to
                               clear before any clock edge, then the release gap again
random traffic                 3000 clocks of 0 to 7 edges, with window and threshold
                               changed at random clocks
reset after traffic            as above, then 20 clocks
============================== ==========================================================

Each case sets a mark from the stimulus or from the model's windows (never from the
RTL), and a case left unmarked at the end is a failure. The bench prints:

================ =============================================================== =======
Figure           Meaning                                                          Row
================ =============================================================== =======
failures         clocks where an output differed from the model, directed checks
                 missed and cases not reached                                     counter_bench, 0
unknown_outputs  samples of count, decision or valid with an unknown bit, from
                 the first reset on                                               counter_reset, 0
checks           checks run, one on every clock edge, two at each reset and one
                 at each window cut (the stimulus counts the ones it plans on
                 its own, and any other number stops the bench)                   counter_checks, at least 6983
windows          windows ended in the model                                       none
================ =============================================================== =======

``signoff sim signoff/tinquell.toml counter_tb`` (2026-12-24, Icarus 13, about 1 s)
gave failures 0, unknown_outputs 0, checks 6983 and windows 308. The same bench run
by hand on the RTL before the window fix gave 3138 failures.

The counter in the whole channel was rerun after the window fix, through d_cosim at
tt (2026-12-24), with quench, sense and reset extracted and ramp, mirror and control
as schematics. ``signoff sim signoff/tinquell.toml count --corner tt`` gave
miscounts 0 (19 firings, 18 pulses), and ``signoff sim signoff/tinquell.toml link
--corner tt`` gave symbol_errors 0 (12 firings, 12 pulses). ``benches/cosim_check.spice``,
run by hand in ngspice with ``$ROOT`` filled in, read 5, 2 and 0 counts in its three
windows with no error.

The planted fault ``tests/faults/counter_decision_strict.patch`` turns ``>=`` into
``>`` in the decision. In a scratch copy of the repository with the patch applied,
the same command gave failures 1655 (counter_bench missed), unknown_outputs 0 and
checks 6983.

Flow
----

``flow/run.sh`` runs the counter through the kit's stock OpenROAD flow
(``$FLOW_HOME``, platform ihp-sg13g2) in ``$SIGNOFF_DIR`` with ``flow/config.mk``
and then times the routed netlist in OpenSTA with ``flow/timing.tcl``, once at the
slow corner (1.08 V, 125 C) and once at the fast one (1.32 V, -40 C), one Liberty
file loaded at a time, with its extracted parasitics and a derate of 0.95 early and
1.05 late. The flow repairs both corners (CORNERS = slow fast) with a setup margin
of 0.2 ns and a hold margin of 0.1 ns. The die is 140 um square with a 100 um core
20 um inside it, clock tree leaves are clustered by 8, fill uses plain filler cells
only, and the routing tracks are laid on the cells' grid (0.48 by 0.42 um on Metal1
to Metal5). OR_SEED is 1 and NUM_CORES is 2. The script exits non-zero when a step
fails or a report or figure is missing.

The constraints are in ``flow/counter.sdc``. clk has a 5 ns period. PULSE is timed
at 2 ns, under the shortest dead time in the project overview's Results (2.58 ns,
schematic, fast), and the worst setup slack at both corners is in its Gray loop.
The two clocks are asynchronous groups, since the Gray code is their only crossing.
rst_n is a false path, because its release is synchronised inside the counter. The
synchronised reset is timed for recovery and removal against clk. Window, threshold
and the outputs have 1 ns (20%) of the period outside the counter.

``signoff sim signoff/tinquell.toml counter_flow`` (2026-12-24) synthesised 269 cells,
40 of them flip-flops, and gave the figures below. Two runs of the command took 78 and 66 s
on 2 cores and gave the same figures.

==================== ========== ==========
Figure               Value      Row limit
==================== ========== ==========
router_violations    0          0
period_ns            5.0        5.0 or less
setup_slack_slow_ns  1.192      0 or more
setup_slack_fast_ns  1.670      0 or more
hold_slack_slow_ns   0.277      0 or more
hold_slack_fast_ns   0.118      0 or more
==================== ========== ==========
