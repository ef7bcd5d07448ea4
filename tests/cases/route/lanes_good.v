// lanes_good.v: written by flow/route/netlist.tcl from lanes_good.txt
module axlift_routed (clk, sleep, d_one, q_one, d_two, q_two, d_three, q_three, d_flop, q_flop);
  input  clk;
  input  sleep;
  input  d_one;
  input  d_two;
  input  d_three;
  input  d_flop;
  output q_one;
  output q_two;
  output q_three;
  output q_flop;
  wire   sleep_q;
  wire   sleep_b;
  wire   one_n1;
  wire   one_n2;
  wire   one_q;
  wire   two_n1;
  wire   two_q;
  wire   three_n1;
  wire   three_q;
  wire   flop_n1;
  wire   flop_q;

  // Registered sleep, for every SLEEP pin
  sky130_fd_sc_hd__dfxtp_1 sleep_reg (.CLK(clk), .D(sleep), .Q(sleep_q));
  sky130_fd_sc_hd__buf_2 sleep_buf (.A(sleep_q), .X(sleep_b));

  // Lane one
  case_shift_1 one_1 (.A(d_one), .X(one_n1));
  case_clamp_1 one_2 (.A(one_n1), .SLEEP(sleep_b), .X(one_n2));
  sky130_fd_sc_hd__dfxtp_1 one_reg (.CLK(clk), .D(one_n2), .Q(one_q));
  sky130_fd_sc_hd__buf_2 one_buf (.A(one_q), .X(q_one));

  // Lane two
  case_shift_1 two_1 (.A(d_two), .X(two_n1));
  sky130_fd_sc_hd__dfxtp_1 two_reg (.CLK(clk), .D(two_n1), .Q(two_q));
  sky130_fd_sc_hd__buf_2 two_buf (.A(two_q), .X(q_two));

  // Lane three
  case_clamp_1 three_1 (.A(d_three), .SLEEP(sleep_b), .X(three_n1));
  sky130_fd_sc_hd__dfxtp_1 three_reg (.CLK(clk), .D(three_n1), .Q(three_q));
  sky130_fd_sc_hd__buf_2 three_buf (.A(three_q), .X(q_three));

  // Lane tap
  case_tap_1 tap_1 ();

  // Lane flop
  case_flop_1 flop_1 (.D(d_flop), .CLK(clk), .Q(flop_n1));
  sky130_fd_sc_hd__dfxtp_1 flop_reg (.CLK(clk), .D(flop_n1), .Q(flop_q));
  sky130_fd_sc_hd__buf_2 flop_buf (.A(flop_q), .X(q_flop));
endmodule
