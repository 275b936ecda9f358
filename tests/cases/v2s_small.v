/* two gates, a flop, a constant and an escaped name */
module small (A, CLK, Y, K);
  input A;
  input CLK;
  output Y;
  output K;
  wire \n/a ;
  assign K = 1'b0;
  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(\n/a ));
  sky130_fd_sc_hd__dfrtp_1 ff (.CLK(CLK), .D(\n/a ), .RESET_B(1'b1), .Q(Y));
endmodule
