* Count: the channel and its counter from a supply ramp
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice
.include $ROOT/benches/counter.spice

* supplies, and a second ramp with EN already high
Vh vddh 0 pwl(0 0 5n {vddh} 650n {vddh} 655n 0 680n 0 685n {vddh})
Vl vddl 0 pwl(0 0 5n {vdd} 650n {vdd} 655n 0 680n 0 685n {vdd})

* code 15 around the EN toggle, code 0 elsewhere
Vcode code 0 pwl(0 0 70n 0 70.1n {vdd} 135n {vdd} 135.1n 0)

* EN: armed at 15 ns, low from 30 to 60 ns, toggled inside the code-15 hold-off of the photon at 100 ns
Ven en 0 pwl(0 0 15n 0 15.1n {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd}
+ 120n {vdd} 120.1n 0 126n 0 126.1n {vdd})

* photons: one at power-up, one while EN is low, one before the EN toggle, pairs 2 to 20 ns apart,
* and one inside the arming reset of the second supply ramp
Vtrig trig 0 pwl(0 0
+ 10n 0 10.05n {vdd} 10.1n {vdd} 10.15n 0 40n 0 40.05n {vdd} 40.1n {vdd} 40.15n 0 100n 0 100.05n {vdd} 100.1n {vdd} 100.15n 0
+ 160n 0 160.05n {vdd} 160.1n {vdd} 160.15n 0 162n 0 162.05n {vdd} 162.1n {vdd} 162.15n 0 210n 0 210.05n {vdd} 210.1n {vdd} 210.15n 0
+ 213n 0 213.05n {vdd} 213.1n {vdd} 213.15n 0 260n 0 260.05n {vdd} 260.1n {vdd} 260.15n 0 264n 0 264.05n {vdd} 264.1n {vdd} 264.15n 0
+ 310n 0 310.05n {vdd} 310.1n {vdd} 310.15n 0 315n 0 315.05n {vdd} 315.1n {vdd} 315.15n 0 360n 0 360.05n {vdd} 360.1n {vdd} 360.15n 0
+ 366n 0 366.05n {vdd} 366.1n {vdd} 366.15n 0 410n 0 410.05n {vdd} 410.1n {vdd} 410.15n 0 418n 0 418.05n {vdd} 418.1n {vdd} 418.15n 0
+ 460n 0 460.05n {vdd} 460.1n {vdd} 460.15n 0 470n 0 470.05n {vdd} 470.1n {vdd} 470.15n 0 510n 0 510.05n {vdd} 510.1n {vdd} 510.15n 0
+ 523n 0 523.05n {vdd} 523.1n {vdd} 523.15n 0 560n 0 560.05n {vdd} 560.1n {vdd} 560.15n 0 580n 0 580.05n {vdd} 580.1n {vdd} 580.15n 0
+ 695n 0 695.05n {vdd} 695.1n {vdd} 695.15n 0)

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

* counter: 200 MHz, one window of 120 clocks, threshold 1
Vclk clk 0 pulse(0 {vdd} 1.3n 100p 100p 2.4n 5n)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Xcounter clk rst_n pulse 0 vddl vddl vddl vddl 0 0 0 0 0 0 0 0 0 0 vddl
+ c0 c1 c2 c3 c4 c5 c6 c7 bit valid counter

.save v(trig) v(fired) v(pulse) v(en) v(rst_n)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(bit) v(valid)
.tran 20p 760n

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(trig) v(fired) v(pulse) v(en) v(rst_n)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(bit) v(valid)
.endc
.end
