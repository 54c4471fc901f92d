// ==========================================================================
// lulpipe_logic.sv: digital side of the IP
// ==========================================================================

`timescale 1ns / 1ps

module lulpipe_logic (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              cal,
    input  logic [14:0]       dec,
    output logic [7:0]        code,
    output logic              valid,
    output logic              calsel,
    output logic signed [5:0] offset
);

    logic code_valid;
    logic busy;

    correction align (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .code  (code),
        .valid (code_valid)
    );

    calibration search (
        .clk    (clk),
        .rst_n  (rst_n),
        .cal    (cal),
        .code   (code),
        .calsel (calsel),
        .offset (offset),
        .busy   (busy)
    );

    // codes taken at VCM never leave as valid
    assign valid = code_valid && !busy;

endmodule
