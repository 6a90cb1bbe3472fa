`timescale 1ns / 1ps

// logic is a SystemVerilog keyword, so the module's name is escaped
module \logic (
  input  wire       select,
  input  wire       invert,
  input  wire [1:0] a,
  input  wire [1:0] b,
  output wire [1:0] y,
  output wire       parity,
  output wire       equal,
  output wire       equal_copy,
  output wire       select_copy
);

  wire [1:0] chosen = select ? a : b;
  wire       same   = (a & b) == (a | b);

  assign y           = invert ? ~chosen : chosen ^ {b[0], a[1]};
  assign parity      = ^{a, b};
  assign equal       = same;
  assign equal_copy  = same;
  assign select_copy = select;

endmodule
