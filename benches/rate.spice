* Rate: Poisson photons at code 0, counted by the channel
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice
.include $ROOT/benches/rate_photons.spice

* supplies and pins
Vh vddh 0 pwl(0 0 5n {vddh})
Vl vddl 0 pwl(0 0 5n {vdd})
Ven en 0 pwl(0 0 15n 0 15.1n {vdd})
Vcode code 0 0

* photons from 100 ns to 1100 ns at the rate (Mcps) that the run sets
Xphotons trig photons

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

.save v(trig) v(fired) v(pulse) v(en)
.tran 100p 1120n

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(trig) v(fired) v(pulse) v(en)

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
