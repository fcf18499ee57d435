// d_cosim wrapper: one input and one output vector, since the bridge maps bits by position
`timescale 1ns / 1ps

module counter_cosim (
    input  logic [18:0] din,
    output logic [9:0]  dout
);

    // din = {threshold, window, pulse, rst_n, clk}, dout = {valid, decision, count}
    counter dut (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .pulse     (din[2]),
        .window    (din[10:3]),
        .threshold (din[18:11]),
        .count     (dout[7:0]),
        .decision  (dout[8]),
        .valid     (dout[9])
    );

endmodule
