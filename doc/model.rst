Model of errors and noise
=========================

The model in ``tinquell/model.py`` turns the timing of the code-0 loop into the
channel's count rate, its count loss and the symbol errors of on-off keying. Its
timing comes from short block runs that the ``model`` bench makes at the same corner
(``tinquell/model_bench.py``). The same bench bisects the whole channel's dead time,
and the two dead times are compared in the row model_agreement.

Timing of the code-0 loop
-------------------------

An avalanche pulls the cathode down and the sense raises DET. At code 0 the ramp gives
DONE after its fixed delay, the control raises RST, the reset shifter raises RST_H, and
the reset PMOS pulls the cathode back up. A second photon is lost only while the
cathode is below breakdown. Once the cathode is back above breakdown a photon fires the
SPAD even though the reset pulse is still on. The reset PMOS then holds the cathode
near VDDH against the avalanche, and the avalanche is quenched and counted when the
pulse ends. The dead time is therefore the sum of five block figures:

===============  =====================================================  =============
Figure           Edge to edge                                           Block run
===============  =====================================================  =============
det_ns           trigger at VDDL/2 to DET at VDDL/2                     frontend
code0_ns         DET to DONE at VDDL/2, code 0                          holdoff
done_to_rst_ns   DONE to RST at VDDL/2                                  control
rsth_rise_ns     RST at VDDL/2 to RST_H at VDDH/2                       frontend
recharge_ns      RST_H at VDDH/2 to the cathode rising through          frontend
                 breakdown (VDDH - V_EX)
===============  =====================================================  =============

W_RST is not part of this sum, although the architecture's Verification section lists
it among the figures that the model reads. The channel's bisection finds the shortest
spacing at which both photons fire and both give a pulse, and at code 0 the cathode is
back above breakdown 0.9 to 2.2 ns before RST falls (the runs under Results). W_RST
enters through the held photon instead. A photon that
fires between the dead time and the end of the pulse is counted, but its own quench
starts only when RST_H falls. The reset cycle, from one avalanche to the moment at
which a held avalanche starts over, is

===============  =====================================================  =============
Figure           Edge to edge                                           Block run
===============  =====================================================  =============
code0_ns         DET to DONE                                            holdoff
done_to_rst_ns   DONE to RST                                            control
w_rst_ns         RST rising to RST falling                              control
rsth_fall_ns     RST falling to RST_H falling                           frontend
held_det_ns      RST_H falling to the held avalanche's DET              frontend
===============  =====================================================  =============

The cycle is counted from DET to DET, which is the same as from avalanche to avalanche
once both ends carry det_ns. The frontend run also integrates the current through the
SPAD's R_S over the quenched avalanche and over the held one. Their ratio, about 20,
scales the afterpulse probability of a held avalanche.

The block runs are short decks of their own, so that the bench stays short:

* ``benches/model_frontend.spice``: the whole channel rig at code 0 with one trigger
  that stays high for 8 ns. It fires the SPAD once, quenches, and fires it again as the
  reset lifts the cathode through breakdown, which gives the held avalanche. The run
  fails unless it sees two firings and two pulses, and every edge above in order.
* ``benches/model_holdoff.spice``: ramp and mirror at code 0 with DET from the pin
  through 1 kOhm.
* ``benches/model_control.spice``: control, ramp and mirror at code 0 with the reset
  block on RST, one armed DET after the arming reset.

Quench, sense and reset are simulated from their extracted layouts, and ramp, mirror
and control from their schematics, as in every bench of ``signoff/tinquell.toml``.
The control's and the ramp's own timing comes from runs in which DET is a pin stimulus
rather than the sense, so the sum is not a copy of the channel run.

Count rate and count loss
-------------------------

Photons that would fire an armed SPAD arrive as a Poisson process at the incident rate
n, and dark counts add at the rate d. The incident rate counts only photons that fire
an armed SPAD, so it is the photon flux at the detector times the PDP. The count is a
renewal process. After an avalanche the SPAD is blind for the dead time tau. Then it
either fires during the rest of the reset cycle T, with probability
1 - exp(-(n + d)(T - tau)), and starts over at T, or it starts over at the first arrival
after T. With no afterpulsing the count rate is

    m = n' / (n' T + exp(-n' (T - tau))),   n' = n + d

which is the non-paralysable n' / (1 + n' tau) when T = tau and tends to 1 / T at high
rates. The maximum count rate is that limit, 1 / T.

Afterpulsing adds one trap to every avalanche. It is filled with probability p, which
grows in proportion to the avalanche's charge (up to 1), and empties at a random time
with the trap lifetime tau_a. A trap that empties while the cathode is below breakdown
is lost, so a trap is armed with probability p exp(-tau / tau_a). An avalanche that was
held has the larger probability, which makes the process a Markov renewal with two kinds
of cycle, quenched and held. The model solves for the share of each kind and gives the
mean cycle, the count rate and the share of counts that were afterpulses. The count loss
is the share of incident photons not counted:

    loss = 1 - m (1 - a) / (n + d)

where a is the share of afterpulse counts, so that m (1 - a) n / (n + d) is the rate of
counted photons.

On-off keying
-------------

The counter counts for ``window`` clocks of 5 ns and decides 1 when the count reaches
``threshold``. A 1 carries PDP times the photons per symbol, plus dark counts. The k-th
count in a window that starts armed comes after an exponential wait, k - 1 cycles, and
a further exponential wait for every later count whose photon did not come in the held
window. This gives the chance of fewer than ``threshold`` counts as a sum of binomial
weights times gamma distributions. Afterpulses only add counts to a 1, so they are left
out there, which errs on the safe side. A 0 is wrong when its dark counts, their own
afterpulses, and the afterpulse of an avalanche at the very end of the symbol before
reach the threshold. That avalanche is taken as the one with the higher afterpulse
probability, which is the held one.

Threshold spread
----------------

The trip point of the sense varies from sample to sample. The model takes its sigma,
7.7 mV, and its nominal, 0.458 V, from the 30-sample run of ``make sense-mismatch``
(slow corner, extracted front end), recorded in the document "Sense trip and release
spread". The avalanche pulls the cathode down as V_EX (1 - exp(-t / R_S C)), so the
spread moves the avalanche-to-DET time by R_S C sigma / (V_EX - trip point), 2.2 ps at
tt, 4.3 ps at slow and 1.5 ps at fast (model, from the parameters alone), which the
dead time carries unchanged. A sample whose trip point lies beyond the whole fall would
miss the photon. At 1.0 V of excess bias that is 70 sigma away.

Parameters
----------

The SPAD in the benches is the bench model of the specification (200 fF, R_S, a
breakdown source and a switch). It has no dark counts, traps or optical figures, so
those are stated here.

======================  ===========  ========================================================
Parameter               Value        Source
======================  ===========  ========================================================
Dark count rate         10 kcps      stated assumption; the perimeter-gated SPAD
                                     dissertation (Chapter 4.3) models how it grows with
                                     temperature and excess bias, but gives no figure for a
                                     SPAD in this kit
Afterpulse probability  1% for a     stated assumption; the same dissertation found no
                        quenched     afterpulsing in its device and left it out of its model
                        avalanche    (Chapter 4.3)
Trap lifetime           20 ns        stated assumption, one trap level
PDP                     30%          stated assumption at the link's wavelength
Charge ratio            from the     frontend block run, held over quenched avalanche
                        run
Trip-point sigma        7.7 mV       make sense-mismatch, extracted front end, slow
Trip point              0.458 V      nominal of the same run
Avalanche time          0.3 ns       R_S times the cathode capacitance of the bench model
constant
======================  ===========  ========================================================

Agreement with the channel
--------------------------

The bench runs ``benches/model_channel.spice``, the whole channel with two photons at
one spacing and the edges of the channel bench, and searches the spacing at which both
give a pulse. It searches between 0.8 and 1.25 times the model's dead time, in four
rounds of two runs side by side, which splits the bracket into thirds each round. The
result is the shortest spacing that gave two pulses, and it stands only if the search
also saw a spacing that did not, so a search that ends on a bracket end fails.

The bench's photon is a trigger with 50 ps edges and a 50 ps top, and the SPAD model
fires while it is above 0.6 V. A photon that arrives while the cathode is still below
breakdown fires the SPAD if the cathode crosses breakdown before its trigger falls
through 0.6 V, which is about 0.1 ns after the trigger's mid-point (from the stimulus,
at the corner's VDDL). The model's dead time for the comparison is the block sum less
this window. dead_time_error_pct is the difference of the two over the channel's figure.

Results
-------

Runs: ``signoff sim signoff/tinquell.toml model --corner tt`` (and slow, fast), with
quench, sense and reset extracted and ramp, mirror and control schematic. The block
figures and the bisection are transistor simulations. The cycle, maximum count rate
and loss are from the model.

=====================================================  =======  =======  =======
Figure                                                 tt       slow     fast
=====================================================  =======  =======  =======
Avalanche to DET (ns)                                  0.919    1.176    0.810
Code-0 delay, DET to DONE (ns)                         0.794    1.284    0.559
DONE to RST (ns)                                       0.276    0.433    0.199
RST to RST_H, rising (ns)                              1.003    1.340    0.851
RST_H to breakdown (ns)                                0.537    0.607    0.506
Block sum, the model's dead time (ns)                  3.528    4.841    2.926
Trigger window of the bench photon (ns)                0.100    0.097    0.102
Model dead time as the bisection sees it (ns)          3.428    4.743    2.824
Channel dead time, bisected (ns)                       3.504    4.875    2.871
Step of the bisection (ns)                             0.019    0.026    0.016
dead_time_error_pct (at most 10)                       2.17     2.70     1.64
W_RST (ns)                                             2.937    4.174    2.288
RST to RST_H, falling (ns)                             1.163    1.421    1.056
RST_H falling to the held avalanche's DET (ns)         1.806    2.344    1.614
Reset cycle (ns)                                       6.975    9.655    5.717
Charge of a quenched avalanche (pC)                    0.365    0.252    0.477
Charge of a held avalanche (pC)                        6.98     5.46     8.77
Maximum count rate (Mcps)                              143.4    103.6    174.9
Count loss at 20 Mcps (%)                              6.89     9.37     5.74
Dead-time spread from the trip point (ps)              2.2      4.3      1.5
=====================================================  =======  =======  =======

The dead-time spread row was recomputed from the model's parameters after the
sense-mismatch record was renewed on the extracted front end. The bench runs above
printed 2.9, 5.3 and 2.0 ps with the earlier sigma of 10.5 mV from the schematic of the
previous sense. No other figure of the table depends on the sigma.

Each ``signoff sim`` of the bench took 176, 221 and 165 s at tt, slow and fast, with
two ngspice runs at a time. ``signoff sim signoff/tinquell.toml model_blocks --corner tt``
gave the same block figures, 143.4 Mcps and 6.89%.

The channel bench's own bisection (whole CI run named in the README, step 0.078 ns)
gave 3.52, 4.92 and 2.89 ns on the same netlists, within one of its steps of the figures
above.

As an example of on-off keying, the model at tt with the link bench's counter settings
(20 clocks, threshold 2) gives an error of a 0 of 1.7e-4, nearly all of it from the
afterpulse of a held avalanche at the end of the symbol before. The error of a 1 is
2.1e-2 at 20 photons per symbol, 1.6e-3 at 30 and 1.2e-4 at 40.

The planted fault
-----------------

``tests/faults/control_timer_long.patch`` draws the one-shot's timing resistor ten
times too long. It fails model_max_rate on the ``model_blocks`` bench, which is the
same block runs and model without the channel, so that the fault's rerun is short.

In a scratch copy of the project with the patch applied,
``signoff sim signoff/tinquell.toml model_blocks --corner tt`` gave W_RST 47.2 ns, a
reset cycle of 51.2 ns and a maximum count rate of 19.5 Mcps, so model_max_rate
(at least 70 Mcps) is missed. The count loss at 20 Mcps rose to 57.9%, which misses
model_loss as well. Without afterpulsing the same timing gives 29.1%, so that miss does
not stand on the assumed afterpulse figures alone. Apart from W_RST, the held
charge and the held avalanche's DET (24 ps later), every block figure stayed within
3 ps of its value without the patch, and the block sum of the dead time stayed at
3.53 ns.

The ``model`` bench with the patch (same scratch copy, tt) fails as well, but not on a
figure. From 3.77 ns of spacing up the second photon fired, so the cathode was back
above breakdown as before, but its pulse came only at the end of the 47 ns reset, after
the 20 ns that each run goes on past the second photon. No spacing in the bracket gave
two pulses, so the search ended on its bracket end and the bench exited with an error.
The channel bench has the same 20 ns tail.

We hold the two figures as binding rows of our own at tt because the specification's
rows on them are stretch rows, which gate nothing. A slip that lengthens the reset
cycle moves neither dead time, so it would pass every binding row of the
specification. With this patch the channel benches fail as well, but only because the
held photon's pulse comes after the end of their runs, not on a figure. The ``model_blocks`` bench runs only at tt, so the fault's rerun is a
single run of about 1.5 minutes (86 s with the patch).

Plots
-----

The functions that the datasheet's plots call, with timing from a model bench log:

.. code-block:: python

   from tinquell import model, model_bench

   # the log of signoff sim signoff/tinquell.toml model --corner tt
   log = "build/signoff/tinquell.sim.model/spec/model/tt/command.log"
   figures = model_bench.parse_figures(open(log).read())
   timing = model.Timing.from_blocks(figures)
   parameters = model.Parameters()

   # count rate (counts/s) and loss (0 to 1) against incident rate (photons/s that fire an armed SPAD)
   counts, losses = model.rate_curve(incident, timing, parameters)

   # symbol error of a 0, of a 1 and their mean against photons per symbol at the detector
   zero, one, mean = model.symbol_error_curve(photons, window=20, threshold=2,
                                              timing=timing, parameters=parameters)
