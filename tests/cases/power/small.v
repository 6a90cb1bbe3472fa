module small (in1, out1, out2);
  input in1;
  output out1, out2;
  wire n1, n2, n3;

  sky130_fd_sc_hd__inv_1 u1 (.A(in1), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__mux2i_2 u3 (.A0(n2), .A1(1'b0), .S(1'b0), .Y(n3));
  sky130_fd_sc_hd__buf_2 u4 (.A(n3), .X(out1));
  sky130_fd_sc_hd__inv_1 u5 (.A(n1), .Y(out2));
endmodule
