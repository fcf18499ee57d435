* Count: the channel and its counter from a supply ramp
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice
.include $ROOT/benches/counter.spice

* supplies and pins
Vh vddh 0 pwl(0 0 5n {vddh})
Vl vddl 0 pwl(0 0 5n {vdd})
Vcode code 0 0

* EN: armed at 15 ns, low from 30 to 60 ns, toggled inside the hold-off of the photon at 100 ns
Ven en 0 pwl(0 0 15n 0 15.1n {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd}
+ 101n {vdd} 101.1n 0 106n 0 106.1n {vdd})

* photons: one while EN is low, one in the EN toggle, then pairs 2 to 20 ns apart
Vtrig trig 0 pwl(0 0
+ 40n 0 40.1n {vdd} 40.3n {vdd} 40.4n 0 100n 0 100.1n {vdd} 100.3n {vdd} 100.4n 0 130n 0 130.1n {vdd} 130.3n {vdd} 130.4n 0
+ 132n 0 132.1n {vdd} 132.3n {vdd} 132.4n 0 180n 0 180.1n {vdd} 180.3n {vdd} 180.4n 0 183n 0 183.1n {vdd} 183.3n {vdd} 183.4n 0
+ 230n 0 230.1n {vdd} 230.3n {vdd} 230.4n 0 234n 0 234.1n {vdd} 234.3n {vdd} 234.4n 0 280n 0 280.1n {vdd} 280.3n {vdd} 280.4n 0
+ 285n 0 285.1n {vdd} 285.3n {vdd} 285.4n 0 330n 0 330.1n {vdd} 330.3n {vdd} 330.4n 0 336n 0 336.1n {vdd} 336.3n {vdd} 336.4n 0
+ 380n 0 380.1n {vdd} 380.3n {vdd} 380.4n 0 388n 0 388.1n {vdd} 388.3n {vdd} 388.4n 0 430n 0 430.1n {vdd} 430.3n {vdd} 430.4n 0
+ 440n 0 440.1n {vdd} 440.3n {vdd} 440.4n 0 480n 0 480.1n {vdd} 480.3n {vdd} 480.4n 0 493n 0 493.1n {vdd} 493.3n {vdd} 493.4n 0
+ 530n 0 530.1n {vdd} 530.3n {vdd} 530.4n 0 550n 0 550.1n {vdd} 550.3n {vdd} 550.4n 0)

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

* counter: 200 MHz, one window of 120 clocks, threshold 1
Vclk clk 0 pulse(0 {vdd} 1.3n 100p 100p 2.4n 5n)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Xcounter clk rst_n pulse 0 vddl vddl vddl vddl 0 0 0 0 0 0 0 0 0 0 vddl
+ c0 c1 c2 c3 c4 c5 c6 c7 bit valid counter

.save v(trig) v(fired) v(pulse) v(rst_n) v(xrig.xchan.xcontrol.armed)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(bit) v(valid)
.tran 20p 650n

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(trig) v(fired) v(pulse) v(rst_n) v(xrig.xchan.xcontrol.armed)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(bit) v(valid)
.endc
.end
