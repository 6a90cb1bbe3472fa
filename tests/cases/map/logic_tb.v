`timescale 1ns / 1ps

module logic_tb;

  localparam integer period = 100;

  reg       select = 1'b0;
  reg       invert = 1'b0;
  reg [1:0] a = 2'b00;
  reg [1:0] b = 2'b00;

  wire [1:0] y_rtl, y_mapped;
  wire       parity_rtl, parity_mapped;
  wire       equal_rtl, equal_mapped;
  wire       equal_copy_rtl, equal_copy_mapped;
  wire       select_copy_rtl, select_copy_mapped;

  \logic  rtl (
    .select(select), .invert(invert), .a(a), .b(b),
    .y(y_rtl), .parity(parity_rtl), .equal(equal_rtl), .equal_copy(equal_copy_rtl),
    .select_copy(select_copy_rtl)
  );

  logic_mapped mapped (
    .select(select), .invert(invert), .a(a), .b(b),
    .y(y_mapped), .parity(parity_mapped), .equal(equal_mapped), .equal_copy(equal_copy_mapped),
    .select_copy(select_copy_mapped)
  );

  wire [5:0] expected = {y_rtl, parity_rtl, equal_rtl, equal_copy_rtl, select_copy_rtl};
  wire [5:0] actual   = {y_mapped, parity_mapped, equal_mapped, equal_copy_mapped, select_copy_mapped};

  integer vectors;
  integer seed = 1;
  integer cycle;
  integer compared = 0;
  integer mismatches = 0;
  reg [5:0] stimulus;

  initial begin
    if (!$value$plusargs("vectors=%d", vectors)) begin
      $display("no +vectors given");
      $finish;
    end

    // each vector holds for a period and is judged at its end, long after the unit delays settle
    for (cycle = 0; cycle < vectors; cycle = cycle + 1) begin
      stimulus = $random(seed);
      {select, invert, a, b} = stimulus;
      #period;

      compared = compared + 1;
      if (expected !== actual || ^expected === 1'bx || ^actual === 1'bx) begin
        if (mismatches == 0)
          $display("first mismatch at cycle %0d: rtl %b, mapped %b (y, parity, equal, equal_copy, select_copy)", cycle,
                   expected, actual);
        mismatches = mismatches + 1;
      end
    end

    $display("vectors %0d mismatches %0d", compared, mismatches);
    $finish;
  end

endmodule
