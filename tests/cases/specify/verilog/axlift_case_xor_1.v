// ------------------------------------------------------------------
// axlift_case_xor_1.v: XOR model for the specify tests
// ------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module axlift_case_xor_1 (
    X,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND
`endif
);

    output X;
    input  A;
    input  B;

`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
`endif

    assign X = A ^ B;

endmodule

`default_nettype wire
