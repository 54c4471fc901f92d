// ==========================================================================
// correction_cosim.sv: one-vector wrapper of the digital side for d_cosim
// ==========================================================================
// d_cosim maps ports by position, so the bench sees one input vector
// {cal, rst_n, clk, dec[14:0]} and one output vector
// {offset[5:0], calsel, valid, code[7:0]}.

`timescale 1ns / 1ps

module correction_cosim (
    input  logic [17:0] din,
    output logic [15:0] dout
);

    lulpipe_logic core (
        .clk    (din[15]),
        .rst_n  (din[16]),
        .cal    (din[17]),
        .dec    (din[14:0]),
        .code   (dout[7:0]),
        .valid  (dout[8]),
        .calsel (dout[9]),
        .offset (dout[15:10])
    );

endmodule
