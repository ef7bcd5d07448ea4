// ------------------------------------------------------------------
// lsdff_bench.v: clock and supply sequence for the lsdff_1 model
// ------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module lsdff_bench;

    reg CLK  = 1'b0;
    reg D    = 1'b0;
    reg VDDL = 1'b1;
    reg VPWR = 1'b1;
    reg VGND = 1'b0;
    wire Q;

`ifdef USE_POWER_PINS
    axlift_lsdff_1 dut (.Q(Q), .CLK(CLK), .D(D), .VDDL(VDDL), .VPWR(VPWR), .VGND(VGND));
`else
    axlift_lsdff_1 dut (.Q(Q), .CLK(CLK), .D(D));
`endif

    // One clock rise, with Q printed 5 ns after it
    task rise(input [8*16-1:0] label);
        begin
            #5 CLK = 1'b1;
            #5 $display("%0s Q=%b", label, Q);
            #5 CLK = 1'b0;
        end
    endtask

    // Q printed without a clock rise
    task look(input [8*16-1:0] label);
        begin
            #5 $display("%0s Q=%b", label, Q);
        end
    endtask

    initial begin
        D = 1'b1;  rise("write1");
        VDDL = 1'b0;            look("sleep");
        D = 1'bx;               look("sleep_dx");
        D = 1'b0;               look("sleep_d0");
        rise("sleep_clock");
        VDDL = 1'b1; D = 1'b0;  rise("wake_write0");
        D = 1'b1;  rise("write1_again");
        VDDL = 1'bz;            rise("float_clock");
        VDDL = 1'b1; D = 1'b1;  rise("wake_write1");
        VPWR = 1'b0;            look("vpwr_off");
        VPWR = 1'b1;            look("vpwr_back");
        D = 1'b0;  rise("write0");
        $finish;
    end

endmodule

`default_nettype wire
