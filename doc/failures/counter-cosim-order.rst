Counter: bit order of the d_cosim vectors
=========================================

The first hook-up listed the counter's input nodes from din[0] up (clk first) and
the outputs from count[0] up. benches/cosim_check.spice then showed no valid at
all, and with the inputs reversed it read a count of 131 for five pulses.

d_cosim maps the first node in each bracket list to the most significant bit of
the Verilog vector. The lists now run from din[18] down to din[0] (threshold,
window, pulse, rst_n, clk) and from dout[9] down to dout[0] (valid, bit, count),
and the check reads 5, 2 and 0 counts in its three windows as expected.
