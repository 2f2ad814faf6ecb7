// ============================================================================
// selftest_cosim.sv : self-test with scalar ports for ngspice
// ============================================================================
// d_cosim maps one input vector and one output vector onto the ports in the
// order declared here, so COUNT is split into single bits, MSB first.

`timescale 1ns/1ps

module selftest_cosim (
    input  logic REF,
    input  logic RESET_N,
    input  logic START,
    input  logic UP_ON,
    input  logic VALID_ON,
    input  logic UP_OFF,
    input  logic VALID_OFF,
    output logic HOLD,
    output logic PASS,
    output logic COUNT5,
    output logic COUNT4,
    output logic COUNT3,
    output logic COUNT2,
    output logic COUNT1,
    output logic COUNT0
);

    logic [5:0] count;

    selftest selftest (
        .REF, .RESET_N, .START, .UP_ON, .VALID_ON, .UP_OFF, .VALID_OFF,
        .HOLD, .PASS, .COUNT(count)
    );

    assign {COUNT5, COUNT4, COUNT3, COUNT2, COUNT1, COUNT0} = count;

endmodule
