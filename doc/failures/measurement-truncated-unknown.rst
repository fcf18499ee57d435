Measurement: truncated waveforms and unknown counter outputs
============================================================

The pulse tally read whatever the waveform file held. A file that ngspice left short
(a run stopped early, a disk filled) gave a tally over the part that was written, and
the counting rows could pass on it. The counter's outputs were read against 0.5 V
alone, so the dac bridge's unknown level (exactly 0.5 V) read as 0 and a counter that
never left reset could still match a window with no pulses.

The post now reads the stop time of the deck that ran (run.sp in the run folder, or
``--deck``) and fails when the file ends earlier. A counter output between 0.25 and
0.75 of its 1 V swing at the read time fails the run. Both are shown by pytest
(tests/test_pulses.py and tests/test_waves.py: a file that stops at 119.95 ns against a
130 ns deck, and c0, c7 and the decision held at 0.26, 0.5 and 0.74 V). The count and
link benches at tt were rerun with the new post (``signoff sim signoff/tinquell.toml count
--corner tt`` and the same for link) and gave 0 miscounts and 0 symbol errors.
