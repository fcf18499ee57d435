cd whole/tinquell/cells/sense && ngspice -b run.sp
