// ==========================================================================
// correction_cosim.sv: one-vector wrapper of correction for d_cosim
// ==========================================================================
// d_cosim maps ports by position, so the bench sees one input vector
// {rst_n, clk, dec[14:0]} and one output vector {valid, code[7:0]}.

`timescale 1ns / 1ps

module correction_cosim (
    input  logic [16:0] din,
    output logic [8:0]  dout
);

    correction core (
        .clk   (din[15]),
        .rst_n (din[16]),
        .dec   (din[14:0]),
        .code  (dout[7:0]),
        .valid (dout[8])
    );

endmodule
