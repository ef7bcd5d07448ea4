// ------------------------------------------------------------------
// axlift_case_dff_1.v: flip-flop model for the specify tests
// ------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module axlift_case_dff_1 (
    Q,
    CLK,
    D
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND
`endif
);

    output Q;
    input  CLK;
    input  D;

`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
`endif

    reg state;
    always @(posedge CLK) state <= D;
    assign Q = state;

endmodule

`default_nettype wire
