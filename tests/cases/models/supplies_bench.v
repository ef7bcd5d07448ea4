// ------------------------------------------------------------------
// supplies_bench.v: every supply and input level of the models
// ------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module supplies_bench;

    reg  a;
    reg  sleep;
    reg  vpwr;
    reg  vgnd;
    reg  vddl;
    wire x_lslh;
    wire x_iso0;
    wire x_lsiso;

`ifdef USE_POWER_PINS
    axlift_lslh_1  lslh  (.X(x_lslh),  .A(a), .VDDL(vddl), .VPWR(vpwr), .VGND(vgnd));
    axlift_iso0_1  iso0  (.X(x_iso0),  .A(a), .SLEEP(sleep), .VPWR(vpwr), .VGND(vgnd),
                          .VPB(1'b1), .VNB(1'b0));
    axlift_lsiso_1 lsiso (.X(x_lsiso), .A(a), .SLEEP(sleep), .VDDL(vddl), .VPWR(vpwr), .VGND(vgnd));
`else
    axlift_lslh_1  lslh  (.X(x_lslh),  .A(a));
    axlift_iso0_1  iso0  (.X(x_iso0),  .A(a), .SLEEP(sleep));
    axlift_lsiso_1 lsiso (.X(x_lsiso), .A(a), .SLEEP(sleep));
`endif

    // 0, 1, z, x in turn
    function level(input integer code);
        case (code)
            0:       level = 1'b0;
            1:       level = 1'b1;
            2:       level = 1'bz;
            default: level = 1'bx;
        endcase
    endfunction

    // Each state is held longer than the slowest path delay
    task show;
        begin
            #10;
`ifdef USE_POWER_PINS
            $display("axlift_lslh_1 VPWR=%b VGND=%b VDDL=%b A=%b X=%b", vpwr, vgnd, vddl, a, x_lslh);
            $display("axlift_iso0_1 VPWR=%b VGND=%b SLEEP=%b A=%b X=%b", vpwr, vgnd, sleep, a, x_iso0);
            $display("axlift_lsiso_1 VPWR=%b VGND=%b VDDL=%b SLEEP=%b A=%b X=%b",
                     vpwr, vgnd, vddl, sleep, a, x_lsiso);
`else
            $display("axlift_lslh_1 A=%b X=%b", a, x_lslh);
            $display("axlift_iso0_1 SLEEP=%b A=%b X=%b", sleep, a, x_iso0);
            $display("axlift_lsiso_1 SLEEP=%b A=%b X=%b", sleep, a, x_lsiso);
`endif
        end
    endtask

    integer p, g, l, s, i;

    initial begin
        vpwr = 1'b1;
        vgnd = 1'b0;
        vddl = 1'b1;
`ifdef USE_POWER_PINS
        for (p = 0; p < 4; p = p + 1)
        for (g = 0; g < 4; g = g + 1)
        for (l = 0; l < 4; l = l + 1)
`else
        for (p = 0; p < 1; p = p + 1)
        for (g = 0; g < 1; g = g + 1)
        for (l = 0; l < 1; l = l + 1)
`endif
        for (s = 0; s < 4; s = s + 1)
        for (i = 0; i < 4; i = i + 1) begin
`ifdef USE_POWER_PINS
            vpwr  = level(p);
            vgnd  = level(g);
            vddl  = level(l);
`endif
            sleep = level(s);
            a     = level(i);
            show;
        end
        $finish;
    end

endmodule

`default_nettype wire
