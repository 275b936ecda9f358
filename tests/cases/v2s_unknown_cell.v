module small (A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__nosuchcell_1 u1 (.A(A), .Y(Y));
endmodule
