// ------------------------------------------------------------------
// axlift_icgiso_1.v: clock gate held off in sleep, functional model
// ------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module axlift_icgiso_1 (
    GCLK,
    CLK,
    GATE,
    SLEEP
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    output GCLK;
    input  CLK;
    input  GATE;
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

    // SLEEP enters ahead of the latch, so it never cuts a GCLK pulse
    // short and takes effect from the next low phase of CLK
    wire request = GATE & ~SLEEP;
    reg  enable;

`ifdef USE_POWER_PINS
    // VPB and VNB are wells, and the output does not follow them
    wire supplied = VPWR === 1'b1 && VGND === 1'b0;

    // The latch loses its level with VPWR. With CLK unknown it keeps
    // only a level that the open latch would give as well.
    always @(CLK or request or supplied)
        if (!supplied)
            enable = 1'bx;
        else if (CLK === 1'b0)
            enable = request;
        else if (CLK !== 1'b1 && enable !== request)
            enable = 1'bx;

    assign GCLK = supplied ? CLK & enable : 1'bx;
`else
    always @(CLK or request)
        if (CLK === 1'b0)
            enable = request;
        else if (CLK !== 1'b1 && enable !== request)
            enable = 1'bx;

    assign GCLK = CLK & enable;
`endif

endmodule
`endcelldefine

`default_nettype wire
