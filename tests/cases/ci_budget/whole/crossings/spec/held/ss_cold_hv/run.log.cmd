cd whole/crossings/spec/held/ss_cold_hv && ngspice -b run.sp
