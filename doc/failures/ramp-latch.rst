Ramp: code latch lost its code when DET rose
=============================================

In the first holdoff run at tt every code gave a hold-off of 1.57 ns, which is
the code-0 delay. Probing the latch showed CODEQ0 high while DET was low and
falling to 0 as soon as DET rose, so the zero detect saw code 0 and fired the
fixed delay.

The input NMOS of the latch had its gate and source swapped in the netlist
(gate on the CODE pin, source on DETB). While DET was low the PMOS half of the
input gate still passed the code, but once DET rose the swapped NMOS pulled the
latch node towards DETB, which is then low. With the NMOS drawn as drain on the
latch node, gate on DETB and source on the pin, the latch holds through the
whole hold-off, and change_ns and change_nz_ns equal code1_ns (1623.1 ns at tt).
