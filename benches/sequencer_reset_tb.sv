`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD     = 50.0;
  localparam real BALANCE    = 20.3;  // detector model's balance point, in codes
  localparam int  DONE_LIMIT = 60;    // edges allowed for one search, which takes 38
  localparam int  LISTED     = 10;    // unknown samples printed in full

  logic       clk = 1'b0;
  logic       rst_n;                  // x until it is asserted, as at power-up
  logic       cmp;
  logic [5:0] trim;
  logic       half, sel, pair, cf, rst, hold, smp, strobe, pd, done;

  bit         watching = 1'b0;
  int         samples = 0;
  int         unknown = 0;

  sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // DETECTOR MODEL
  // The comparator latches on strobe, and cmp = 1 means the code is above the
  // balance point. The latch is not reset, so cmp is unknown until the first strobe.
  always @(posedge strobe)
    cmp <= $isunknown(trim) ? 1'bx : (real'(trim) > BALANCE);

  // UNKNOWN OUTPUTS
  // Every output is sampled 1 ns after each clock edge, once that edge's flops have switched.
  always @(clk)
    if (watching) begin
      logic [10:0] bad;
      #1;
      bad = {$isunknown(trim), $isunknown(half), $isunknown(sel), $isunknown(pair), $isunknown(cf),
             $isunknown(rst), $isunknown(hold), $isunknown(smp), $isunknown(strobe), $isunknown(pd),
             $isunknown(done)};
      samples += $bits(bad);
      if (bad != 0) begin
        if (unknown < LISTED)
          $display("unknown at %0t: trim %b half %b sel %b pair %b cf %b rst %b hold %b smp %b strobe %b pd %b done %b",
                   $time, trim, half, sel, pair, cf, rst, hold, smp, strobe, pd, done);
        unknown += $countones(bad);
      end
    end

  // STEPS
  // rst_n moves away from the clock edges, at a phase given by the caller.
  task automatic assert_reset(input real delay);
    #(delay) rst_n = 1'b0;
    cmp = 1'bx;
  endtask

  task automatic release_reset(input int clocks, input real delay);
    repeat (clocks) @(posedge clk);
    #(delay) rst_n = 1'b1;
  endtask

  task automatic search(input string name);
    int edge_count = 0;
    while (done !== 1'b1 && edge_count < DONE_LIMIT) begin
      @(posedge clk);
      #1 edge_count++;
    end
    if (done === 1'b1)
      $display("%s: done on edge %0d, code %0d", name, edge_count, trim);
    else
      $display("%s: no done within %0d edges", name, DONE_LIMIT);
  endtask

  // CASES
  initial begin
    // Reset before the first clock, which rises at PERIOD / 2
    assert_reset(10.0);
    @(posedge clk) watching = 1'b1;
    release_reset(3, 17.0);
    search("search after power-up");

    // Reset in the third decision of a search started from idle
    repeat (4) @(posedge clk);
    assert_reset(13.0);
    release_reset(2, 29.0);
    repeat (15) @(posedge clk);
    assert_reset(11.0);
    release_reset(2, 31.0);
    search("search after reset in a search");

    // Reset 2 ns after done rises
    assert_reset(1.0);
    release_reset(2, 42.0);
    search("search after reset at done");

    repeat (4) @(posedge clk);
    #2 $display("checked %0d samples, %0d unknown", samples, unknown);
    $finish;
  end

endmodule
