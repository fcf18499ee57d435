Stress test deck with drain and source swapped

.include stress_cells_swapped.spice

Xtop HI MID 0 stack
Xlone gnd HI HI gnd sg13_hv_nmos w=1u l=0.6u ng=1

.end
