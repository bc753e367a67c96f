`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD           = 244.140625;
  localparam int  COUNTS           = 512;
  localparam int  PRINT_LIMIT      = 30;
  localparam int  RELEASED_PERIODS = 100;
  localparam int  DISCARDED        = 3;

  // rising edges from rst's release to the first code load: two through the
  // synchroniser, counts 256 to 511, then the discarded frames and the first
  // ramp up to the end of count 258
  localparam int  FIRST_LOAD_EDGE  = 2 + 256 + DISCARDED * COUNTS + 259;

  `include "harness.svh"

  wire [16:0] outputs = {cmp_on, done, overrange, underrange, valid, code, track, sink_on, reset, src_on};

  string step       = "power_up";
  bit    armed      = 1'b0;
  bit    in_reset   = 1'b0;
  int    hold_edges = 0;
  int    edges      = 0;
  int    checks     = 0;
  int    failures   = 0;
  int    loads      = 0;
  int    released   = -1;
  int    first_loads = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= PRINT_LIMIT)
      $display("mismatch in %s at edge %0d: %s", step, edges, message);
  endtask

  task automatic expect_low(input string signal, input logic value);
    checks++;
    if (value !== 1'b0)
      fail($sformatf("%s %b, expected 0", signal, value));
  endtask

  // the reset phase: reset high, source, sink and valid low, track low while
  // rst is asserted
  task automatic check_reset_phase();
    checks++;
    if (reset !== 1'b1)
      fail($sformatf("reset %b, expected 1", reset));
    expect_low("src_on", src_on);
    expect_low("sink_on", sink_on);
    expect_low("valid", valid);
    expect_low("done", done);
    expect_low("cmp_on", cmp_on);
    if (rst)
      expect_low("track", track);
  endtask

  // every output at every clock edge once rst has been asserted
  always @(posedge clk or negedge clk)
    if (armed) begin
      edges++;
      checks++;
      if ($isunknown(outputs))
        fail($sformatf("unknown output, {cmp_on, done, overrange, underrange, valid, code, track, sink_on, reset, src_on} is %b", outputs));
      if (in_reset || hold_edges > 0)
        check_reset_phase();
      if (!rst && hold_edges > 0)
        hold_edges--;
      if (clk && done === 1'b1)
        loads++;
    end

  // no valid code or done strobe before the first load after a release, and
  // both at exactly that load
  always @(posedge clk)
    if (released >= 0)
      released++;

  always @(negedge clk)
    if (released >= 0 && !rst) begin
      if (released < FIRST_LOAD_EDGE) begin
        expect_low("valid", valid);
        expect_low("done", done);
      end else if (released == FIRST_LOAD_EDGE) begin
        checks++;
        if (valid !== 1'b1 || done !== 1'b1)
          fail($sformatf("valid %b and done %b at the first load, %0d edges after release, expected 1 and 1",
                         valid, done, FIRST_LOAD_EDGE));
        else
          first_loads++;
      end
    end

  // comparator edges at fixed-seed random instants, between clock edges
  int unsigned seed = 32'd7211;

  function automatic real next_interval();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return (3.0 + 250.0 * (real'(seed) / 4294967296.0)) * PERIOD;
  endfunction

  initial begin
    #(0.37 * PERIOD);
    forever #(next_interval()) cmp = !cmp;
  end

  task automatic apply_reset(input string name, input int edges_held);
    step = name;
    rst = 1'b1;
    in_reset = 1'b1;
    released = -1;
    armed = 1'b1;
    #1;
    checks++;
    if ($isunknown(outputs))
      fail($sformatf("unknown output just after rst rose, outputs %b", outputs));
    check_reset_phase();
    repeat (edges_held) @(posedge clk);
    #(0.3 * PERIOD);
    rst = 1'b0;
    in_reset = 1'b0;
    released = 0;
    hold_edges = 2 * RELEASED_PERIODS;
    step = {name, "_released"};
  endtask

  initial begin
    // clock and comparator run first with every register unknown
    repeat (3) @(posedge clk);
    #(0.4 * PERIOD);
    apply_reset("first_reset", 4);
    repeat (FIRST_LOAD_EDGE + COUNTS) @(posedge clk);

    // reset again in the middle of a frame, and once more among the
    // discarded conversions, which starts their count again
    #(0.6 * PERIOD);
    apply_reset("second_reset", 2);
    repeat (FIRST_LOAD_EDGE - COUNTS - 100) @(posedge clk);
    #(0.2 * PERIOD);
    apply_reset("reset_in_discard", 3);
    repeat (FIRST_LOAD_EDGE + 2 * COUNTS) @(posedge clk);

    checks++;
    if (loads == 0)
      fail("no code was loaded after reset");
    checks++;
    if (first_loads != 2)
      fail($sformatf("%0d releases loaded their first code on time, expected 2", first_loads));

    $display("checks = %0d", checks);
    $display("loads = %0d", loads);
    $display("failures = %0d", failures);
    $display("end of reset_test");
    $finish;
  end

endmodule
