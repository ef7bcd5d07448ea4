// ------------------------------------------------------------------
// output_reg.v: flip-flop model whose output is declared a reg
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

    output reg Q;
    input      CLK;
    input      D;

`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
`else
    supply1 VPWR;
    supply0 VGND;
`endif

    always @(posedge CLK)
        Q <= D;

endmodule

`default_nettype wire
