// ------------------------------------------------------------------
// axlift_lslh_1.v: low-to-high level shifter, functional model
// ------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module axlift_lslh_1 (
    X,
    A
`ifdef USE_POWER_PINS
    ,
    VDDL,
    VPWR,
    VGND
`endif
);

    output X;
    input  A;

`ifdef USE_POWER_PINS
    input  VDDL;
    input  VPWR;
    input  VGND;
`else
    supply1 VDDL;
    supply1 VPWR;
    supply0 VGND;
`endif

    assign X = A;

endmodule
`endcelldefine

`default_nettype wire
