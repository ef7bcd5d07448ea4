// ------------------------------------------------------------------
// axlift_lsdff_1.v: level-converting flip-flop, functional model
// ------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module axlift_lsdff_1 (
    Q,
    CLK,
    D
`ifdef USE_POWER_PINS
    ,
    VDDL,
    VPWR,
    VGND
`endif
);

    output Q;
    input  CLK;
    input  D;

`ifdef USE_POWER_PINS
    input  VDDL;
    input  VPWR;
    input  VGND;
`else
    supply1 VDDL;
    supply1 VPWR;
    supply0 VGND;
`endif

    reg state;

`ifdef USE_POWER_PINS
    // The VPWR slave keeps the byte through sleep, so Q turns unknown
    // only where a CLK rise writes it while VDDL is off
    wire supplied = VPWR === 1'b1 && VGND === 1'b0;
    wire island   = VDDL === 1'b1;

    always @(posedge CLK)
        state <= island ? D : 1'bx;

    // The slave loses the byte with VPWR
    always @(supplied)
        if (!supplied)
            state <= 1'bx;

    assign Q = supplied ? state : 1'bx;
`else
    always @(posedge CLK)
        state <= D;

    assign Q = state;
`endif

endmodule
`endcelldefine

`default_nettype wire
