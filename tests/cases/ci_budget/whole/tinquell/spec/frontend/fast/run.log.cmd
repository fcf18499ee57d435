cd whole/tinquell/spec/frontend/fast && ngspice -b run.sp
