module gates(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_99 u0 (.A(a), .Y(y));
endmodule
