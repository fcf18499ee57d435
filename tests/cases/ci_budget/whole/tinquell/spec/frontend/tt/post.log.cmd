cd whole/tinquell/spec/frontend/tt && ngspice -b run.sp
