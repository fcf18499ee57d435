cd whole/tinquell/spec/counter_tb/tt && ngspice -b run.sp
