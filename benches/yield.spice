* Yield: three photons 30 ns apart at code 0
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice

* supplies and pins
Vh vddh 0 pwl(0 0 5n {vddh})
Vl vddl 0 pwl(0 0 5n {vdd})
Ven en 0 pwl(0 0 15n 0 15.1n {vdd})
Vcode code 0 0

* photons, after the arming reset that follows EN (20 to 75 ns)
Vtrig trig 0 pwl(0 0 110n 0 110.05n {vdd} 110.1n {vdd} 110.15n 0
+ 140n 0 140.05n {vdd} 140.1n {vdd} 140.15n 0
+ 170n 0 170.05n {vdd} 170.1n {vdd} 170.15n 0)

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

.save v(trig) v(fired) v(pulse) v(en)
.tran 100p 200n

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(trig) v(fired) v(pulse) v(en)

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
