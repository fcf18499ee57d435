* Count: the channel and its counter from a supply ramp
.include $ROOT/spice/channel.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/rig.spice
.include $ROOT/benches/counter.spice

* supplies, and a second ramp with EN already high after the counter's window
Vh vddh 0 pwl(0 0 5n {vddh} 990n {vddh} 995n 0 1020n 0 1025n {vddh})
Vl vddl 0 pwl(0 0 5n {vdd} 990n {vdd} 995n 0 1020n 0 1025n {vdd})

* code 15 around the EN toggle, code 0 elsewhere
* Every EN rise is followed by an arming reset of 20 to 75 ns, and so is the reset after
* the EN toggle, so the events after each start 80 ns later.
Vcode code 0 pwl(0 0 260n 0 260.1n {vdd} 325n {vdd} 325.1n 0)

* EN: armed at 15 ns, low from 100 to 205 ns, toggled inside the code-15 hold-off of the photon at 290 ns
Ven en 0 pwl(0 0 15n 0 15.1n {vdd} 100n {vdd} 100.1n 0 205n 0 205.1n {vdd}
+ 310n {vdd} 310.1n 0 316n 0 316.1n {vdd})

* photons: one at power-up, one while EN is low, one before the EN toggle, pairs 2 to 20 ns apart
* from 500 ns, and one inside the arming reset of the second supply ramp
Vtrig trig 0 pwl(0 0
+ 10n 0 10.05n {vdd} 10.1n {vdd} 10.15n 0 110n 0 110.05n {vdd} 110.1n {vdd} 110.15n 0 290n 0 290.05n {vdd} 290.1n {vdd} 290.15n 0
+ 500n 0 500.05n {vdd} 500.1n {vdd} 500.15n 0 502n 0 502.05n {vdd} 502.1n {vdd} 502.15n 0 550n 0 550.05n {vdd} 550.1n {vdd} 550.15n 0
+ 553n 0 553.05n {vdd} 553.1n {vdd} 553.15n 0 600n 0 600.05n {vdd} 600.1n {vdd} 600.15n 0 604n 0 604.05n {vdd} 604.1n {vdd} 604.15n 0
+ 650n 0 650.05n {vdd} 650.1n {vdd} 650.15n 0 655n 0 655.05n {vdd} 655.1n {vdd} 655.15n 0 700n 0 700.05n {vdd} 700.1n {vdd} 700.15n 0
+ 706n 0 706.05n {vdd} 706.1n {vdd} 706.15n 0 750n 0 750.05n {vdd} 750.1n {vdd} 750.15n 0 758n 0 758.05n {vdd} 758.1n {vdd} 758.15n 0
+ 800n 0 800.05n {vdd} 800.1n {vdd} 800.15n 0 810n 0 810.05n {vdd} 810.1n {vdd} 810.15n 0 850n 0 850.05n {vdd} 850.1n {vdd} 850.15n 0
+ 863n 0 863.05n {vdd} 863.1n {vdd} 863.15n 0 900n 0 900.05n {vdd} 900.1n {vdd} 900.15n 0 920n 0 920.05n {vdd} 920.1n {vdd} 920.15n 0
+ 1045n 0 1045.05n {vdd} 1045.1n {vdd} 1045.15n 0)

Xrig vddh vddh vddh vddl trig en code code code code pulse fired cath rig

* counter: 200 MHz, one window of 190 clocks, threshold 1
Vclk clk 0 pulse(0 {vdd} 1.3n 100p 100p 2.4n 5n)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Xcounter clk rst_n pulse vddl 0 vddl vddl vddl vddl vddl 0 0 0 0 0 0 0 0 vddl
+ c0 c1 c2 c3 c4 c5 c6 c7 bit valid counter

.save v(trig) v(fired) v(pulse) v(en) v(rst_n)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(bit) v(valid)
.tran 100p 1130n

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
