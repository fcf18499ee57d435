Stress test deck with an undefined subcircuit

X1 A B 0 nosuchcell
XM1 A B 0 0 sg13_hv_nmos w=1u l=0.6u ng=1

.end
