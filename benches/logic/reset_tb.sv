`timescale 1ns / 1ps

module reset_tb;

  // SETTINGS
  localparam int PERIOD = 50;
  localparam int SAMPLES = 8;

  // DEVICE UNDER TEST
  // Inputs and flops start unknown, and the clock stays unknown until after the clear.
  logic clk = 1'bx;
  logic en = 1'bx;
  logic range_slow = 1'bx;
  logic run, fast, long_dead;

  kohva_ctrl dut (.*);

  // COUNTS
  int samples = 0;
  int unknown_outputs = 0;

  task automatic count(input string where);
    int unknown;
    unknown = $isunknown(run) + $isunknown(fast) + $isunknown(long_dead);
    samples++;
    unknown_outputs += unknown;
    if (unknown > 0)
      $display("unknown at %0t ps, %s: run %b fast %b long_dead %b", $time, where, run, fast, long_dead);
  endtask

  // STIMULUS
  initial begin
    #5;
    if (!$isunknown(run) || !$isunknown(fast) || !$isunknown(long_dead))
      $fatal(1, "outputs known before the clear: run %b fast %b long_dead %b", run, fast, long_dead);
    en = 1'b0;
    #1 count("after the clear");
    #4 clk = 1'b0;
    fork
      forever #(PERIOD / 2) clk = ~clk;
    join_none

    // range_slow stays unknown while en holds the clear
    repeat (3) begin
      @(posedge clk);
      #1 count("en low");
    end
    #9 range_slow = 1'b1;
    #10 en = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1 count("after the release");
    end

    if (samples != SAMPLES) $fatal(1, "made %0d samples, not %0d", samples, SAMPLES);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
