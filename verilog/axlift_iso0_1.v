// ------------------------------------------------------------------
// axlift_iso0_1.v: isolation cell clamping to 0, functional model
// ------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module axlift_iso0_1 (
    X,
    A,
    SLEEP
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    output X;
    input  A;
    input  SLEEP;

`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    assign X = A & ~SLEEP;

endmodule
`endcelldefine

`default_nettype wire
