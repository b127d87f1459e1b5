`timescale 1ns / 1ps

module ctrl_tb;

  // SETTINGS
  localparam int PERIOD = 50;
  localparam int RANDOM_CYCLES = 3000;
  localparam int CHECKS = 6258;
  localparam int SHOWN = 20;

  // DEVICE UNDER TEST
  logic clk = 1'b0;
  logic en = 1'b1;
  logic range_slow = 1'b0;
  logic run, fast, long_dead;

  kohva_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  bit [1:0] model_en;
  bit [1:0] model_range;

  task automatic model_edge();
    if (!en) begin
      model_en    = 2'b00;
      model_range = 2'b00;
    end else begin
      model_en    = {model_en[0], 1'b1};
      model_range = {model_range[0], range_slow};
    end
  endtask

  task automatic model_clear();
    model_en    = 2'b00;
    model_range = 2'b00;
  endtask

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic check(input string where);
    checks++;
    if (run !== model_en[1] || fast !== !model_range[1] || long_dead !== model_range[1]) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch at %0t ps, %s: run %b fast %b long_dead %b, expected %b %b %b",
                 $time, where, run, fast, long_dead, model_en[1], !model_range[1], model_range[1]);
    end
  endtask

  // ONE CYCLE
  // Starts on a rising edge. en and range_slow move at whole-ns offsets from it (-1 for none),
  // en_at = 0 drops en on the edge itself, and each cycle makes two checks.
  task automatic cycle(input int en_at, input logic en_next, input int range_at, input logic range_next);
    int check_at;
    model_edge();
    if (en_at == 0) begin
      en = en_next;
      if (!en_next) model_clear();
    end
    #1 check("after the edge");
    check_at = en_at > 0 ? en_at + 1 : range_at > 0 ? range_at + 1 : PERIOD - 2;
    for (int t = 2; t < PERIOD; t++) begin
      #1;
      if (t == en_at) begin
        en = en_next;
        if (!en_next) model_clear();
      end
      if (t == range_at) range_slow = range_next;
      if (t == check_at) check(en_at > 0 ? "after en moved" : "between edges");
    end
    @(posedge clk);
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) cycle(-1, en, -1, range_slow);
  endtask

  task automatic set_en(input int at, input logic value);
    cycle(at, value, -1, range_slow);
  endtask

  task automatic set_range(input int at, input logic value);
    cycle(-1, en, at, value);
  endtask

  // STIMULUS
  // en rises only between edges, where a real flop would meet its recovery time and the model holds.
  int seed = 20240617;
  int high_cycles[3] = '{0, 1, 6};
  int en_at, range_at;
  logic en_next, range_next;

  initial begin
    #10 en = 1'b0;
    model_clear();
    @(posedge clk);

    // enable release
    idle(2);
    set_en(10, 1'b1);
    idle(4);

    // range pulses of one, two and many cycles
    set_range(20, 1'b1);
    set_range(20, 1'b0);
    idle(3);
    set_range(30, 1'b1);
    idle(1);
    set_range(30, 1'b0);
    idle(3);
    set_range(5, 1'b1);
    idle(8);
    set_range(45, 1'b0);
    idle(3);
    set_range(PERIOD / 2, 1'b1);
    idle(2);
    set_range(PERIOD / 2, 1'b0);
    idle(3);

    // range toggled every cycle while running
    repeat (3) begin
      set_range(15, 1'b1);
      set_range(35, 1'b0);
    end
    idle(3);

    // en low for one, two and many cycles between edges
    set_range(10, 1'b1);
    idle(3);
    set_en(15, 1'b0);
    set_en(15, 1'b1);
    idle(3);
    set_en(PERIOD / 2, 1'b0);
    idle(1);
    set_en(40, 1'b1);
    idle(3);
    set_en(48, 1'b0);
    idle(6);
    set_en(2, 1'b1);
    idle(3);

    // en falling on edges
    set_en(0, 1'b0);
    idle(1);
    set_en(20, 1'b1);
    set_en(0, 1'b0);
    idle(1);
    set_en(20, 1'b1);
    idle(1);
    set_en(0, 1'b0);
    set_en(20, 1'b1);
    idle(3);
    set_en(0, 1'b0);
    set_en(0, 1'b0);
    idle(1);

    // en high for one, two and many cycles
    foreach (high_cycles[i]) begin
      set_en(10, 1'b1);
      idle(high_cycles[i]);
      set_en(10, 1'b0);
      idle(2);
    end

    // range moving with en
    cycle(10, 1'b1, 10, 1'b0);
    idle(3);
    cycle(30, 1'b0, 20, 1'b1);
    idle(2);
    cycle(20, 1'b1, 30, 1'b0);
    set_range(5, 1'b1);
    idle(3);
    cycle(0, 1'b0, 10, 1'b0);
    cycle(40, 1'b1, 30, 1'b1);
    idle(3);
    cycle(40, 1'b0, 40, 1'b0);
    cycle(10, 1'b1, -1, 1'b0);
    idle(3);

    // random cycles
    repeat (RANDOM_CYCLES) begin
      en_at = -1;
      en_next = en;
      range_at = -1;
      range_next = range_slow;
      if (en && {$random(seed)} % 12 == 0) begin
        en_next = 1'b0;
        en_at = {$random(seed)} % 4 == 0 ? 0 : 2 + {$random(seed)} % (PERIOD - 4);
      end else if (!en && {$random(seed)} % 3 == 0) begin
        en_next = 1'b1;
        en_at = 2 + {$random(seed)} % (PERIOD - 4);
      end
      if ({$random(seed)} % 4 == 0) begin
        range_next = !range_slow;
        range_at = 2 + {$random(seed)} % (PERIOD - 4);
      end
      cycle(en_at, en_next, range_at, range_next);
    end

    // COUNTS
    if (checks != CHECKS) begin
      $display("made %0d checks, not %0d", checks, CHECKS);
      failures++;
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
