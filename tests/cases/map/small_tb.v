`timescale 1ns / 1ps

module small_tb;

  localparam integer reset_cycles = 3;
  localparam integer half_period = 50;

  reg        clock = 1'b0;
  reg        reset = 1'b1;
  reg        select = 1'b0;
  reg  [3:0] a = 4'b0000;
  reg  [3:0] b = 4'b0000;

  wire [3:0] data_rtl, data_mapped;
  wire       parity_rtl, parity_mapped;
  wire       flag_rtl, flag_mapped;

  \small  rtl (
    .clock(clock), .reset(reset), .select(select), .a(a), .b(b),
    .data(data_rtl), .parity(parity_rtl), .flag(flag_rtl)
  );

  small_mapped mapped (
    .clock(clock), .reset(reset), .select(select), .a(a), .b(b),
    .data(data_mapped), .parity(parity_mapped), .flag(flag_mapped)
  );

  wire [5:0] expected = {data_rtl, parity_rtl, flag_rtl};
  wire [5:0] actual   = {data_mapped, parity_mapped, flag_mapped};

  integer vectors;
  integer seed = 1;
  integer cycle;
  integer compared = 0;
  integer mismatches = 0;
  reg [8:0] stimulus;

  always #half_period clock = ~clock;

  initial begin
    if (!$value$plusargs("vectors=%d", vectors)) begin
      $display("no +vectors given");
      $finish;
    end

    // inputs change on the falling edge and are judged just before the next rising edge
    for (cycle = 0; cycle < reset_cycles + vectors; cycle = cycle + 1) begin
      @(negedge clock);
      stimulus = $random(seed);
      reset = cycle < reset_cycles;
      {select, a, b} = stimulus;
      #(half_period - 5);

      if (cycle >= reset_cycles) begin
        compared = compared + 1;
        if (expected !== actual || ^expected === 1'bx || ^actual === 1'bx) begin
          if (mismatches == 0)
            $display("first mismatch at cycle %0d: rtl %b, mapped %b (data, parity, flag)", cycle, expected, actual);
          mismatches = mismatches + 1;
        end
      end
    end

    $display("vectors %0d mismatches %0d", compared, mismatches);
    $finish;
  end

endmodule
