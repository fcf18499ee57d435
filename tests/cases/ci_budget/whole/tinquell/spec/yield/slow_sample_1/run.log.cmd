cd whole/tinquell/spec/yield/slow_sample_1 && ngspice -b run.sp
