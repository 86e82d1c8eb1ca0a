// Poiram control for d_cosim

`timescale 1ns / 1ps

// Keep one input and one output vector, because d_cosim maps ports by bit position.
module poiram_ctrl_cosim #(
    parameter int LATENCY = 5
) (
    input  wire [3:0]  din,
    output wire [17:0] dout
);

    wire       rst, src_en, trk, samp, sbot, xfer, srst, valid;
    wire [9:0] code;

    poiram_ctrl #(.LATENCY(LATENCY)) control (
        .clk        (din[0]),
        .rst_n      (din[1]),
        .servo_init (din[2]),
        .comp       (din[3]),
        .rst        (rst),
        .src_en     (src_en),
        .trk        (trk),
        .samp       (samp),
        .sbot       (sbot),
        .xfer       (xfer),
        .srst       (srst),
        .code       (code),
        .valid      (valid)
    );

    // Pass rst, trk, samp and sbot inverted. The operating point is solved before Icarus
    // runs, with every output at 0, so it sees the ramp in reset, the input tracked and C2
    // on the ramp and on VRT rather than floating.
    assign dout = {valid, code, srst, xfer, ~sbot, ~samp, ~trk, src_en, ~rst};

endmodule
