* cells of the stress test deck, drain and source swapped
.subckt stack top middle bottom
XMUP inner middle top bottom sg13_hv_pmos w=1u l=0.5u ng=1
Xlow inner middle bottom half
.ends stack

.subckt half d g s
XMLOW s g d s sg13_hv_nmos w=1u l=0.6u ng=1
.ends half
