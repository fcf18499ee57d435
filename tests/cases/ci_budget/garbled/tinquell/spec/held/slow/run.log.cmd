cd garbled/tinquell/spec/held/slow && ngspice -b run.sp
