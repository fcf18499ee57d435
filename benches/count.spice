* Count: the channel and its counter from a supply ramp
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice
.include $ROOT/benches/counter.spice

* supplies and pins
Vh vddh 0 pwl(0 0 5n {vddh})
Vl vddl 0 pwl(0 0 5n {vdd})

* code 15 around the EN toggle, code 0 elsewhere
* Every EN rise is followed by an arming reset of 20 to 75 ns, so the events after one
* start 80 ns later.
Vcode code 0 pwl(0 0 215n 0 215.1n {vdd} 280n {vdd} 280.1n 0)

* EN: armed at 15 ns, low from 100 to 205 ns, toggled inside the code-15 hold-off of the photon at 245 ns
Ven en 0 pwl(0 0 15n 0 15.1n {vdd} 100n {vdd} 100.1n 0 205n 0 205.1n {vdd}
+ 265n {vdd} 265.1n 0 271n 0 271.1n {vdd})

* photons: one at power-up, one while EN is low, one before the EN toggle, then pairs 2 to 20 ns apart from 435 ns
Vtrig trig 0 pwl(0 0
+ 10n 0 10.05n {vdd} 10.1n {vdd} 10.15n 0 110n 0 110.05n {vdd} 110.1n {vdd} 110.15n 0 245n 0 245.05n {vdd} 245.1n {vdd} 245.15n 0
+ 435n 0 435.05n {vdd} 435.1n {vdd} 435.15n 0 437n 0 437.05n {vdd} 437.1n {vdd} 437.15n 0 485n 0 485.05n {vdd} 485.1n {vdd} 485.15n 0
+ 488n 0 488.05n {vdd} 488.1n {vdd} 488.15n 0 535n 0 535.05n {vdd} 535.1n {vdd} 535.15n 0 539n 0 539.05n {vdd} 539.1n {vdd} 539.15n 0
+ 585n 0 585.05n {vdd} 585.1n {vdd} 585.15n 0 590n 0 590.05n {vdd} 590.1n {vdd} 590.15n 0 635n 0 635.05n {vdd} 635.1n {vdd} 635.15n 0
+ 641n 0 641.05n {vdd} 641.1n {vdd} 641.15n 0 685n 0 685.05n {vdd} 685.1n {vdd} 685.15n 0 693n 0 693.05n {vdd} 693.1n {vdd} 693.15n 0
+ 735n 0 735.05n {vdd} 735.1n {vdd} 735.15n 0 745n 0 745.05n {vdd} 745.1n {vdd} 745.15n 0 785n 0 785.05n {vdd} 785.1n {vdd} 785.15n 0
+ 798n 0 798.05n {vdd} 798.1n {vdd} 798.15n 0 835n 0 835.05n {vdd} 835.1n {vdd} 835.15n 0 855n 0 855.05n {vdd} 855.1n {vdd} 855.15n 0)

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

* counter: 200 MHz, one window of 172 clocks, threshold 1
Vclk clk 0 pulse(0 {vdd} 1.3n 100p 100p 2.4n 5n)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Xcounter clk rst_n pulse vddl 0 vddl 0 vddl vddl 0 0 0 0 0 0 0 0 0 vddl
+ c0 c1 c2 c3 c4 c5 c6 c7 bit valid counter

.save v(trig) v(fired) v(pulse) v(rst_n) v(xrig.xchan.xcontrol.armed)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(bit) v(valid)
.tran 20p 900n

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(trig) v(fired) v(pulse) v(rst_n) v(xrig.xchan.xcontrol.armed)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(bit) v(valid)
.endc
.end
