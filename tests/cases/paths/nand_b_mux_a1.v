module nand_b_mux_a1 (chain_in, chain_out);
  input chain_in;
  output chain_out;
  wire n1, n2, n3, n4, n5, n6;

  sky130_fd_sc_hd__nand2_1 u1 (.A(1'b1), .B(chain_in), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__mux2i_2 u3 (.A0(1'b0), .A1(n2), .S(1'b1), .Y(n3));
  sky130_fd_sc_hd__ebufn_4 u4 (.A(n3), .TE_B(1'b0), .Z(n4));
  sky130_fd_sc_hd__inv_1 u5 (.A(n4), .Y(n5));
  sky130_fd_sc_hd__nand2_1 u6 (.A(1'b1), .B(n5), .Y(n6));
  sky130_fd_sc_hd__inv_1 u7 (.A(n6), .Y(chain_out));
endmodule
