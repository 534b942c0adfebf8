module gates(a, y, \flag.out );
  input [1:0] a;
  wire [1:0] a;
  output [1:0] y;
  wire [1:0] y;
  output \flag.out ;
  wire n1;
  /* block comment
     over two lines */
  sky130_fd_sc_hd__inv_1 u0 (
    .A(a[0]),
    .Y(n1)
  );
  sky130_fd_sc_hd__nand2_1 \u1.gate  (.A(a[1]), .B(1'h1), .Y(y[1]));  // tied input
  assign y[0] = n1;
  assign \flag.out = 1'b0;
endmodule
