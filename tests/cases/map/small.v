`timescale 1ns / 1ps

// small is a Verilog keyword, a charge strength, so the module's name is escaped
module \small (
  input  wire       clock,
  input  wire       reset,
  input  wire       select,
  input  wire [3:0] a,
  input  wire [3:0] b,
  output wire [3:0] data,
  output wire       parity,
  output wire       flag
);

  reg [3:0] data_q;
  reg       parity_q;

  wire [3:0] loaded  = a ^ b;
  wire [3:0] shifted = {data_q[2:0], data_q[3] ^ a[0]};
  wire [3:0] next    = select ? loaded : shifted;

  always @(posedge clock) begin
    if (reset) begin
      data_q   <= 4'b1010;
      parity_q <= 1'b0;
    end else begin
      data_q   <= next;
      parity_q <= parity_q ^ (a[1] & b[1]) ^ ~(a[2] | b[2]);
    end
  end

  assign data   = data_q;
  assign parity = parity_q;
  assign flag   = (data_q[0] & ~b[3]) | (data_q[3] ^ parity_q);

endmodule
