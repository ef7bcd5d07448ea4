// ------------------------------------------------------------------
// lsiso_bench.v: X edge times of the axlift_lsiso_1 model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module lsiso_bench;

    reg  a     = 0;
    reg  sleep = 0;
    wire x;

    axlift_lsiso_1 dut (.X(x), .A(a), .SLEEP(sleep));

    always @(x) $display("x = %0d at %0.3f", x, $realtime);

    initial begin
        #10 a = 1;
        #10 a = 0;
        #10 a = 1;
        #10 sleep = 1;
        #10 sleep = 0;
        #10 $finish;
    end

endmodule
