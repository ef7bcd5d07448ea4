// lanes_clocked.v: written by flow/route/netlist.tcl from lanes_clocked.txt
module axlift_routed (clk, sleep, d_flop, q_flop, d_gate, d_three, q_three);
  input  clk;
  input  sleep;
  input  d_flop;
  input  d_gate;
  input  d_three;
  output q_flop;
  output q_three;
  wire   sleep_q;
  wire   sleep_b;
  wire   flop_n1;
  wire   flop_q;
  wire   gate_n1;
  wire   three_n1;
  wire   three_q;

  // Registered sleep, for every SLEEP pin
  sky130_fd_sc_hd__dfxtp_1 sleep_reg (.CLK(clk), .D(sleep), .Q(sleep_q));
  sky130_fd_sc_hd__buf_2 sleep_buf (.A(sleep_q), .X(sleep_b));

  // Lane flop, clocked by lane gate
  case_flop_1 flop_1 (.D(d_flop), .CLK(gate_n1), .Q(flop_n1));
  sky130_fd_sc_hd__dfxtp_1 flop_reg (.CLK(gate_n1), .D(flop_n1), .Q(flop_q));
  sky130_fd_sc_hd__buf_2 flop_buf (.A(flop_q), .X(q_flop));

  // Lane gate
  case_gate_1 gate_1 (.GATE(d_gate), .SLEEP(sleep_b), .CLK(clk), .GCLK(gate_n1));
  // its output clocks lanes flop, three

  // Lane three, clocked by lane gate
  case_clamp_1 three_1 (.A(d_three), .SLEEP(sleep_b), .X(three_n1));
  sky130_fd_sc_hd__dfxtp_1 three_reg (.CLK(gate_n1), .D(three_n1), .Q(three_q));
  sky130_fd_sc_hd__buf_2 three_buf (.A(three_q), .X(q_three));
endmodule
