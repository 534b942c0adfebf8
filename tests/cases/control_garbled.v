module gates(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 u0 (.A(a), .Y(y);
endmodule
