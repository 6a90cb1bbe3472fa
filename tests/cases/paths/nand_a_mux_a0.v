module nand_a_mux_a0 (chain_in, chain_out);
  input chain_in;
  output chain_out;
  wire n1, n2, n3, n4, n5;

  sky130_fd_sc_hd__inv_1 u1 (.A(chain_in), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__mux2i_2 u3 (.A0(n2), .A1(1'b1), .S(1'b0), .Y(n3));
  sky130_fd_sc_hd__inv_1 u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__nand2_1 u5 (.A(n4), .B(1'b1), .Y(n5));
  sky130_fd_sc_hd__ebufn_4 u6 (.A(n5), .TE_B(1'b0), .Z(chain_out));
endmodule
