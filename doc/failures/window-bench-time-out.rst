Window bench: time-outs with the three configurations side by side
=================================================================

The window bench runs 9 to 14 minutes a corner alone. In the whole CI run on commit
c2bae61 the three configurations ran side by side on 8 cores with a load of 16 to 18,
the crossing runs took 27 to 29 minutes, and at ss_cold_high, ss_cold_hv and
ss_cold_low ngspice was stopped at signoff's default 30-minute time-out, so the window
rows gave no value there and the crossings configuration failed. Both configurations
that run the window bench now set patience = 3. The bench itself was not shortened, so
the whole CI run took 52 minutes against its 30-minute aim (ci-time in signoff/pending).
