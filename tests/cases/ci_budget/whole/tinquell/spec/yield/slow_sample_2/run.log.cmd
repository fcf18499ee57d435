cd whole/tinquell/spec/yield/slow_sample_2 && ngspice -b run.sp
