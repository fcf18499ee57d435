* Link: eight on-off keyed symbols of 100 ns, three photons for a one
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice
.include $ROOT/benches/counter.spice

* supplies and pins
Vh vddh 0 pwl(0 0 5n {vddh})
Vl vddl 0 pwl(0 0 5n {vdd})
Ven en 0 pwl(0 0 15n 0 15.1n {vdd})
Vcode code 0 0

* symbols 10110010, the first window from 30 ns
Vtrig trig 0 pwl(0 0
+ 50n 0 50.05n {vdd} 50.1n {vdd} 50.15n 0 75n 0 75.05n {vdd} 75.1n {vdd} 75.15n 0 100n 0 100.05n {vdd} 100.1n {vdd} 100.15n 0
+ 250n 0 250.05n {vdd} 250.1n {vdd} 250.15n 0 275n 0 275.05n {vdd} 275.1n {vdd} 275.15n 0 300n 0 300.05n {vdd} 300.1n {vdd} 300.15n 0
+ 350n 0 350.05n {vdd} 350.1n {vdd} 350.15n 0 375n 0 375.05n {vdd} 375.1n {vdd} 375.15n 0 400n 0 400.05n {vdd} 400.1n {vdd} 400.15n 0
+ 650n 0 650.05n {vdd} 650.1n {vdd} 650.15n 0 675n 0 675.05n {vdd} 675.1n {vdd} 675.15n 0 700n 0 700.05n {vdd} 700.1n {vdd} 700.15n 0)

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

* counter: 200 MHz, windows of 20 clocks, threshold 2
Vclk clk 0 pulse(0 {vdd} 1.3n 100p 100p 2.4n 5n)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Xcounter clk rst_n pulse 0 0 0 vddl 0 vddl 0 0 0 0 0 0 0 0 vddl 0
+ c0 c1 c2 c3 c4 c5 c6 c7 bit valid counter

.save v(trig) v(fired) v(pulse) v(en) v(rst_n)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(bit) v(valid)
.tran 100p 840n

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(trig) v(fired) v(pulse) v(en) v(rst_n)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(bit) v(valid)

* CPU time of this run, for the CI budget
shell python3 $ROOT/tinquell/cpu_stamp.py
.endc
.end
