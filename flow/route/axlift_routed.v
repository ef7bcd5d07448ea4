// axlift_routed.v: written by flow/route/netlist.tcl from lanes.txt
module axlift_routed (clk, sleep, d_shift0, q_shift0, d_shift1, q_shift1, d_shift2, q_shift2, d_clamp0, q_clamp0, d_clamp1, q_clamp1, d_clamp2, q_clamp2, d_capture, q_capture, d_gate0, d_gate1);
  input  clk;
  input  sleep;
  input  d_shift0;
  input  d_shift1;
  input  d_shift2;
  input  d_clamp0;
  input  d_clamp1;
  input  d_clamp2;
  input  d_capture;
  input  d_gate0;
  input  d_gate1;
  output q_shift0;
  output q_shift1;
  output q_shift2;
  output q_clamp0;
  output q_clamp1;
  output q_clamp2;
  output q_capture;
  wire   sleep_q;
  wire   sleep_b;
  wire   shift0_n1;
  wire   shift0_n2;
  wire   shift0_q;
  wire   shift1_n1;
  wire   shift1_n2;
  wire   shift1_q;
  wire   shift2_n1;
  wire   shift2_n2;
  wire   shift2_q;
  wire   clamp0_n1;
  wire   clamp0_q;
  wire   clamp1_n1;
  wire   clamp1_q;
  wire   clamp2_n1;
  wire   clamp2_q;
  wire   capture_n1;
  wire   capture_n2;
  wire   capture_q;
  wire   gate0_n1;
  wire   gate1_n1;

  // Registered sleep, for every SLEEP pin
  sky130_fd_sc_hd__dfxtp_1 sleep_reg (.CLK(clk), .D(sleep), .Q(sleep_q));
  sky130_fd_sc_hd__buf_2 sleep_buf (.A(sleep_q), .X(sleep_b));

  // Lane shift0
  axlift_lslh_1 shift0_1 (.A(d_shift0), .X(shift0_n1));
  axlift_iso0_1 shift0_2 (.A(shift0_n1), .SLEEP(sleep_b), .X(shift0_n2));
  sky130_fd_sc_hd__dfxtp_1 shift0_reg (.CLK(clk), .D(shift0_n2), .Q(shift0_q));
  sky130_fd_sc_hd__buf_2 shift0_buf (.A(shift0_q), .X(q_shift0));

  // Lane shift1
  axlift_lslh_1 shift1_1 (.A(d_shift1), .X(shift1_n1));
  axlift_iso0_1 shift1_2 (.A(shift1_n1), .SLEEP(sleep_b), .X(shift1_n2));
  sky130_fd_sc_hd__dfxtp_1 shift1_reg (.CLK(clk), .D(shift1_n2), .Q(shift1_q));
  sky130_fd_sc_hd__buf_2 shift1_buf (.A(shift1_q), .X(q_shift1));

  // Lane shift2
  axlift_lslh_1 shift2_1 (.A(d_shift2), .X(shift2_n1));
  axlift_iso0_1 shift2_2 (.A(shift2_n1), .SLEEP(sleep_b), .X(shift2_n2));
  sky130_fd_sc_hd__dfxtp_1 shift2_reg (.CLK(clk), .D(shift2_n2), .Q(shift2_q));
  sky130_fd_sc_hd__buf_2 shift2_buf (.A(shift2_q), .X(q_shift2));

  // Lane clamp0
  axlift_lsiso_1 clamp0_1 (.A(d_clamp0), .SLEEP(sleep_b), .X(clamp0_n1));
  sky130_fd_sc_hd__dfxtp_1 clamp0_reg (.CLK(clk), .D(clamp0_n1), .Q(clamp0_q));
  sky130_fd_sc_hd__buf_2 clamp0_buf (.A(clamp0_q), .X(q_clamp0));

  // Lane clamp1
  axlift_lsiso_1 clamp1_1 (.A(d_clamp1), .SLEEP(sleep_b), .X(clamp1_n1));
  sky130_fd_sc_hd__dfxtp_1 clamp1_reg (.CLK(clk), .D(clamp1_n1), .Q(clamp1_q));
  sky130_fd_sc_hd__buf_2 clamp1_buf (.A(clamp1_q), .X(q_clamp1));

  // Lane clamp2, clocked by lane gate1
  axlift_lsiso_1 clamp2_1 (.A(d_clamp2), .SLEEP(sleep_b), .X(clamp2_n1));
  sky130_fd_sc_hd__dfxtp_1 clamp2_reg (.CLK(gate1_n1), .D(clamp2_n1), .Q(clamp2_q));
  sky130_fd_sc_hd__buf_2 clamp2_buf (.A(clamp2_q), .X(q_clamp2));

  // Lane capture, clocked by lane gate0
  axlift_lsdff_1 capture_1 (.D(d_capture), .CLK(gate0_n1), .Q(capture_n1));
  axlift_lsdff_1 capture_2 (.D(capture_n1), .CLK(gate0_n1), .Q(capture_n2));
  sky130_fd_sc_hd__dfxtp_1 capture_reg (.CLK(gate0_n1), .D(capture_n2), .Q(capture_q));
  sky130_fd_sc_hd__buf_2 capture_buf (.A(capture_q), .X(q_capture));

  // Lane gate0
  axlift_icgiso_1 gate0_1 (.GATE(d_gate0), .SLEEP(sleep_b), .CLK(clk), .GCLK(gate0_n1));
  // its output clocks lane capture

  // Lane gate1
  axlift_icgiso_1 gate1_1 (.GATE(d_gate1), .SLEEP(sleep_b), .CLK(clk), .GCLK(gate1_n1));
  // its output clocks lane clamp2
endmodule
