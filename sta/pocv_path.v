module pocv_path (clk, a, reset_b, q);
  input clk;
  input a;
  input reset_b;
  output q;

  wire d;

  sky130_fd_sc_hd__inv_1 inv (.A(a), .Y(d));
  sky130_fd_sc_hd__dfrtp_4 flop (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q));
endmodule
