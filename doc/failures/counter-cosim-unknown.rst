Counter: unknown level at the adc bridge
========================================

With the adc bridge thresholds at 0.4 and 0.6 of VDDL, every edge passes through
the unknown state for a few picoseconds. d_cosim hands that unknown to Icarus, and
Verilog takes both 0 to x and x to 1 as a posedge. In benches/cosim_check.spice
(run with those thresholds as a deliberate check) the five pulses of the first
window were counted as 10, and the doubled clk edges shifted every window.

Both thresholds of the bridge are set to VDDL/2, so the bridge never outputs
the unknown state and each edge is one posedge.
