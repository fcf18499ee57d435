cd unstamped/tinquell/spec/frontend/tt && ngspice -b run.sp
