Quench gate: internal node above VDDH through the reset
========================================================

The gate that makes QON is a NOR of DETB_H and RST_H. Its two PMOS were in series,
and the node between them floated whenever both were off. In the arming reset the
RST_H edge lifted it to 3.68 V at tt, 0.38 V above VDDH, and it stayed there for the
40 ns of the reset, so the PMOS next to QON held 3.66 V for longer than 1 ns
(frontend bench at tt, schematic, found by the new stress measurement). Swapping the
two PMOS only moved the problem to the clear, where the DETB_H edge lifted the node.

The node is now driven on its own: the DETB_H PMOS and a minimum NMOS form an
inverter, and the RST_H PMOS passes its output to QON. The NMOS pulls the same way as
the QON pull-down, so nothing fights. The worst sustained level on the quench block
is now set by the supply itself.
