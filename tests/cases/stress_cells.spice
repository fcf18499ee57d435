* cells of the stress test deck
.subckt stack top middle bottom
XMUP top middle inner bottom sg13_hv_pmos w=1u l=0.5u ng=1 $ comment after a device
Xlow inner middle bottom half
XC top bottom cap_cmim w=2u l=2u
.ends stack

.subckt half d g s
XMLOW d g s s sg13_hv_nmos w={2 * 0.5u} l=0.6u
+ ng=1
.ends half
