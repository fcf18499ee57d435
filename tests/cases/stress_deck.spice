Stress test deck

.include stress_cells.spice

Xtop HI MID 0 stack
Xlone HI HI gnd gnd sg13_hv_nmos w=1u l=0.6u ng=1
Rload HI 0 1k

.control
tran 10p 10n
.endc

.end
