// ------------------------------------------------------------------
// user.v: a user's netlist of every axlift cell
// ------------------------------------------------------------------

`default_nettype none

module user (
    input  wire island,
    input  wire sleep,
    input  wire core,
    input  wire clk,
    input  wire enable,
    output wire lifted,
    output wire held,
    output wire gated,
    output wire captured,
    output wire gclk
`ifdef USE_POWER_PINS
    ,
    input  wire vddl,
    input  wire vpwr,
    input  wire vgnd
`endif
);

`ifdef USE_POWER_PINS
    axlift_lslh_1  shifter   (.X(lifted), .A(island), .VDDL(vddl), .VPWR(vpwr), .VGND(vgnd));
    axlift_lsiso_1 isolator  (.X(held), .A(island), .SLEEP(sleep), .VDDL(vddl), .VPWR(vpwr), .VGND(vgnd));
    axlift_iso0_1  clamp     (.X(gated), .A(core), .SLEEP(sleep), .VPWR(vpwr), .VGND(vgnd),
                              .VPB(vpwr), .VNB(vgnd));
    axlift_lsdff_1 flop      (.Q(captured), .CLK(gclk), .D(island), .VDDL(vddl), .VPWR(vpwr),
                              .VGND(vgnd));
    axlift_icgiso_1 gate     (.GCLK(gclk), .CLK(clk), .GATE(enable), .SLEEP(sleep), .VPWR(vpwr),
                              .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));
`else
    axlift_lslh_1  shifter   (.X(lifted), .A(island));
    axlift_lsiso_1 isolator  (.X(held), .A(island), .SLEEP(sleep));
    axlift_iso0_1  clamp     (.X(gated), .A(core), .SLEEP(sleep));
    axlift_lsdff_1 flop      (.Q(captured), .CLK(gclk), .D(island));
    axlift_icgiso_1 gate     (.GCLK(gclk), .CLK(clk), .GATE(enable), .SLEEP(sleep));
`endif

endmodule

`default_nettype wire
