cd unstamped/tinquell/spec/held/slow && ngspice -b run.sp
