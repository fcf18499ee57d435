* a library cell of the stress tests
.subckt half d g s
XMLOW d g s s sg13_hv_nmos w=1u l=0.6u ng=1
.ends half
