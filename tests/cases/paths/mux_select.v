module mux_select (chain_in, chain_out);
  input chain_in;
  output chain_out;
  wire n1, n2, n3, n4;

  sky130_fd_sc_hd__inv_1 u1 (.A(chain_in), .Y(n1));
  // Y follows S through u2 and against it through u4
  sky130_fd_sc_hd__mux2i_2 u2 (.A0(1'b1), .A1(1'b0), .S(n1), .Y(n2));
  sky130_fd_sc_hd__nand2_1 u3 (.A(n2), .B(1'b1), .Y(n3));
  sky130_fd_sc_hd__mux2i_2 u4 (.A0(1'b0), .A1(1'b1), .S(n3), .Y(n4));
  sky130_fd_sc_hd__ebufn_4 u5 (.A(n4), .TE_B(1'b0), .Z(chain_out));
endmodule
