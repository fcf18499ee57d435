cd whole/crossings/spec/held/ff_hot_low && ngspice -b run.sp
