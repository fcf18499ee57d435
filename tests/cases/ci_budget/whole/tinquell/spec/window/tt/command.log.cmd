cd whole/tinquell/spec/window/tt && ngspice -b run.sp
