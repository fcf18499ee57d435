* Yield: three photons 30 ns apart at code 0
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice

* supplies and pins
Vh vddh 0 pwl(0 0 5n {vddh})
Vl vddl 0 pwl(0 0 5n {vdd})
Ven en 0 pwl(0 0 15n 0 15.1n {vdd})
Vcode code 0 0

* photons
Vtrig trig 0 pwl(0 0 40n 0 40.05n {vdd} 40.1n {vdd} 40.15n 0
+ 70n 0 70.05n {vdd} 70.1n {vdd} 70.15n 0
+ 100n 0 100.05n {vdd} 100.1n {vdd} 100.15n 0)

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

.save v(trig) v(fired) v(pulse) v(en)
.tran 20p 130n

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(trig) v(fired) v(pulse) v(en)
.endc
.end
