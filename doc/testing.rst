Tests of the measurement code
=============================

The benches print most of their figures from ngspice's own measures. Where a figure
needs more than a measure (counting pulses against avalanches, reading the counter,
the voltage stress of every hv device) a post script in tinquell/ reads the waveform
file that the deck wrote. That code is product code, and pytest holds it to signals
with known answers. ``make pytest`` runs the tests, and CI runs them before signoff.

What the tests hold
-------------------

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Test file
     - What it holds
   * - test_waves.py
     - Reading of wrdata files: names and values, a missing file or vector, garbled rows
       named by line, header-only and one-sample files, nan and inf, time running
       backwards. The stop time of a deck (its .tran card, or the last tran command of
       its control section, with continuation lines and scale suffixes) and the failure
       of a file that ends before it. Edge crossings on both edges with interpolation,
       plateaus on the level, and delays on slow edges and at their bounds.
   * - test_pulses.py
     - The pulse tally: one pulse per enabled firing, missed, doubled, lost and stray
       pulses, the windows around EN edges, the dead-time limit after a firing and after
       EN rises, and the fire window. Pin edges slower than the windows (4 and 12 ns),
       so that a level other than half the supply moves an edge across a bound. The
       largest delay picked in both orders. The counter's read time, its window between
       the release of rst_n and valid, its first window in both orders, and an unknown
       output (0.26, 0.5 and 0.74 V on c0, c7 and the decision), which must fail. The
       command line with --firings, --counter and --pattern, each with a known wrong
       answer, and a truncated file, a missing deck and a missing supply, which must fail.
   * - test_stress.py
     - The hv stress measurement: device hierarchy and node names, sustained levels
       against spikes, both signs, and unreadable decks and files.
   * - test_rate.py
     - The rate bench's photon streams (seeded, inside the window, at the rate asked for
       over 200 seeds), the committed include against its generator, the tally against
       the stream, and a garbled record.
   * - test_results.py, test_plots.py
     - The datasheet's table and plots: figures in the right column and corner, README
       figures only where no run gives one, PNG size and its text metadata, and missing
       codes or nodes, which must fail.
   * - test_make_pending.py
     - The target that lists the open items, on an empty list, a list of comments only,
       and a list with one row.
   * - test_window_bench.py
     - The window sweep's pieces: every point run exactly once with no piece over its
       size, counts added and the worst figures taken across pieces, a piece that runs
       fewer points than it was given, and a missing environment, which must fail.
   * - test_ci_budget.py, test_cpu_stamp.py
     - The CPU budget table from a tree of run folders: the cells of each bench and
       corner with mismatch samples added up, the total, the longest single run, and a
       run folder with no stamp or a garbled one, which must fail. The stamp reads a
       process's CPU from /proc and fails outside ngspice.

A post that fails to read its file, finds the file shorter than the deck's stop time,
or reads an unknown counter output exits with an error, so signoff fails the run
rather than printing a figure.

Mutation pass
-------------

``make mutation`` (tests/mutation.py, outside CI) plants one slip at a time in a copy of
tinquell/pulses.py and tinquell/waves.py and runs test_pulses.py, test_waves.py and
test_stress.py on the copy. The slips are the ones a designer makes: a comparison turned
round or moved across its bound (``<`` to ``<=`` or ``>=``), an arithmetic or logical
operator swapped, a ``not`` or a minus sign dropped, a number doubled or raised by one,
and ``"rise"`` swapped with ``"fall"``. Messages, docstrings and the command-line guard
are left alone. A slip whose tests still pass survives.

The last pass (``make mutation`` on commit 942fad2) tried 258
slips and caught 239. The 19 that survive are listed below with the reason that no
test catches them.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Where
     - Slip
     - Reason
   * - pulses.py:41, 42, 44, 47
     - default of triggers, firings, pulses and stray from 0 to 1
     - tally() sets each of these fields, so the defaults are never read.
   * - pulses.py:115
     - ``fraction * COUNTER_HIGH`` to ``/``
     - COUNTER_HIGH is 1.0, so both give the same band.
   * - pulses.py:73, 80, 83 (two), 84 (two), 85, 103, 120 (two), 122, 141 (two), and
       waves.py:54
     - a strict comparison made inclusive, or the other way round, at the EN guard, the
       EN level, the fire window, the dead-time limit, the stray bound, the unknown band,
       the counter's half swing and window, and the stop time
     - The two differ only when an interpolated edge time or a level falls exactly on the
       bound. A test would have to place a crossing there to the last bit, which sampled
       waveforms meet only by chance.

In the review of the first circuit (case 22 of the design review) a mutation pass left
36 of 74 slips uncaught. The tests were then tightened as described above. The present
pass plants more kinds of slip, so the two counts are not of the same slips.
