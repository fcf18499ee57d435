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
Ven en 0 pwl(0 0 15n 0 15.05n {vdd} 15.1n {vdd} 15.15n 0 60n 0 60.1n {vdd}
+ 101n {vdd} 101.1n 0 106n 0 106.1n {vdd})

* photons: one while EN is low, one in the EN toggle, then pairs 2 to 20 ns apart
Vtrig trig 0 pwl(0 0
+ 40n 0 40.05n {vdd} 40.1n {vdd} 40.15n 0 100n 0 100.05n {vdd} 100.1n {vdd} 100.15n 0 130n 0 130.05n {vdd} 130.1n {vdd} 130.15n 0
+ 132n 0 132.05n {vdd} 132.1n {vdd} 132.15n 0 180n 0 180.05n {vdd} 180.1n {vdd} 180.15n 0 183n 0 183.05n {vdd} 183.1n {vdd} 183.15n 0
+ 230n 0 230.05n {vdd} 230.1n {vdd} 230.15n 0 234n 0 234.05n {vdd} 234.1n {vdd} 234.15n 0 280n 0 280.05n {vdd} 280.1n {vdd} 280.15n 0
+ 285n 0 285.05n {vdd} 285.1n {vdd} 285.15n 0 330n 0 330.05n {vdd} 330.1n {vdd} 330.15n 0 336n 0 336.05n {vdd} 336.1n {vdd} 336.15n 0
+ 380n 0 380.05n {vdd} 380.1n {vdd} 380.15n 0 388n 0 388.05n {vdd} 388.1n {vdd} 388.15n 0 430n 0 430.05n {vdd} 430.1n {vdd} 430.15n 0
+ 440n 0 440.05n {vdd} 440.1n {vdd} 440.15n 0 480n 0 480.05n {vdd} 480.1n {vdd} 480.15n 0 493n 0 493.05n {vdd} 493.1n {vdd} 493.15n 0
+ 530n 0 530.05n {vdd} 530.1n {vdd} 530.15n 0 550n 0 550.05n {vdd} 550.1n {vdd} 550.15n 0)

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
