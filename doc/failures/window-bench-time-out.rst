Window bench: time-outs with the three configurations side by side
==================================================================

The window bench ran 9 to 14 minutes a corner alone, one serial transient of 44 to 52
photon pairs. In the whole CI run on commit c2bae61 the three configurations ran side by
side on 8 cores with a load of 16 to 18, the crossing runs took 27 to 29 minutes, and at
ss_cold_high, ss_cold_hv and ss_cold_low ngspice was stopped at signoff's default
30-minute time-out, so the window rows gave no value there. Both configurations then set
patience = 3, and the whole CI run took 52 minutes against its 30-minute aim.

The sweep is now a command bench (tinquell/window_bench.py). A short run of the first
photon alone finds where the reset window lies and how many 0.25 ns points it needs,
then pieces of at most 13 points run side by side (window_jobs in [vars]) and their
counts are added. Every point is still run at 0.25 ns steps, and a piece that runs fewer
points than it was given fails the bench. At tt the serial deck and the pieces gave the
same figures (46 points, window_quench 1.9462 ns, held charge 6.98864 pC) in 471 and
431 s of CPU. At the seven crossings the bench took 471 to 610 s of CPU in all, with no
piece over 160 s (ss_cold_hv), so the critical path of the bench is under three minutes,
and patience = 3 is gone.

The bench has since grown to 860 to 1350 s of CPU a corner. In the whole CI run on
commit b862f54 here (8 cores, the three configurations side by side) the seven crossing
runs of the window bench took 20 to 29 minutes, and the channel and count runs 15 to 18
minutes, against the 30-minute time-out. On a slower machine CI failed on that commit
after 3568 s, with a printed tail that names no failed check. The window bench now has
a 90-minute time-out in both configurations, and the channel, count, link, model and power
benches 60 minutes (minutes in signoff/tinquell.toml and signoff/crossings.toml).
