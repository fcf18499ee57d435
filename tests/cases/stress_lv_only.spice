Stress test deck with no hv device

XM1 OUT IN 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
VIN IN 0 1.2

.end
