`timescale 1ns / 1ps

module sar_cosim (
    input  logic [2:0] din,
    output logic [7:0] dout
);

    sar_logic search (
        .clk  (din[0]),
        .en   (din[1]),
        .cmp  (din[2]),
        .trim (dout[5:0]),
        .cal  (dout[6]),
        .done (dout[7])
    );

endmodule
