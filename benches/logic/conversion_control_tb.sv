`timescale 1ns / 1ps

module conversion_control_tb;

  localparam real PERIOD      = 244.140625;
  localparam int  COUNTS      = 512;
  localparam int  PRINT_LIMIT = 30;
  localparam int  CYCLE_LIMIT = 200000;

  // phase plan
  localparam int RAMP_LAST          = 255;
  localparam int RESET_FIRST        = 256;
  localparam int PREDISCHARGE_FIRST = 368;
  localparam int PREROLL_FIRST      = 502;
  localparam int LOAD_COUNT         = 258;
  localparam int WINDOW_LAST        = 257;
  localparam int CMP_ON_FIRST       = 480;
  // the trip reaches the capture two counts late and is latched a count later
  localparam int CMP_OFF_AFTER      = 4;
  localparam int DISCARDED          = 3;

  `include "harness.svh"

  // reference model
  // rst is taken through a two-flop synchroniser, so the count leaves its
  // reset value (the first reset-phase count) at the third rising edge after
  // rst falls; until then every output keeps its reset value
  bit         model_active = 1'b0;
  bit         running;
  int         release_edges;
  int         count;
  bit         cmp_last;
  int         ramps_ended;
  bit         trip_found;
  bit         cmp_started;
  bit         trip_below;
  int         trip_code;
  logic [7:0] expect_code;
  bit         expect_valid;
  bit         expect_under;
  bit         expect_over;
  bit         expect_done;
  int         loads = 0;
  event       model_tick;

  task automatic model_clear();
    running       = 1'b0;
    release_edges = 0;
    count         = RESET_FIRST;
    cmp_last      = 1'b0;
    ramps_ended   = 0;
    trip_found    = 1'b0;
    cmp_started   = 1'b0;
    trip_below    = 1'b0;
    trip_code     = 0;
    expect_code   = 8'd0;
    expect_valid  = 1'b0;
    expect_under  = 1'b0;
    expect_over   = 1'b0;
    expect_done   = 1'b0;
  endtask

  // sample is the comparator as the edge that ends the current count sees it
  task automatic model_step(input bit sample);
    running     = 1'b1;
    expect_done = 1'b0;

    // trip: the first rising edge in counts 0 to 255; high at the edges that
    // start and end count 0 is an underrange
    if (count == 0) begin
      trip_found = sample;
      trip_below = sample && cmp_last;
      trip_code  = 0;
    end else if (count <= RAMP_LAST && !trip_found && sample && !cmp_last) begin
      trip_found = 1'b1;
      trip_code  = count;
    end
    if (count == RAMP_LAST && ramps_ended <= DISCARDED)
      ramps_ended++;

    // code load, from the first whole ramp after the discarded ones
    if (count == LOAD_COUNT && ramps_ended > DISCARDED) begin
      expect_code  = trip_found ? 8'(trip_code) : 8'd255;
      expect_valid = 1'b1;
      expect_under = trip_below;
      expect_over  = !trip_found;
      expect_done  = 1'b1;
      loads++;
    end

    cmp_last = sample;
    count    = (count + 1) % COUNTS;
    if (count == CMP_ON_FIRST)
      cmp_started = 1'b1;
  endtask

  // comparator bias: from CMP_ON_FIRST until its trip is latched or the
  // window ends
  function automatic bit expect_cmp_on();
    if (count >= CMP_ON_FIRST)
      return 1'b1;
    if (!cmp_started || count > WINDOW_LAST)
      return 1'b0;
    return !(trip_found && count >= trip_code + CMP_OFF_AFTER);
  endfunction

  always @(posedge rst) begin
    model_active = 1'b1;
    model_clear();
  end

  always @(posedge clk) begin
    if (model_active) begin
      if (rst)
        model_clear();
      else if (!running && release_edges < 2)
        release_edges++;
      else
        model_step(cmp);
    end
    -> model_tick;
  end

  // checks
  string case_name = "power_up";
  int    checks    = 0;
  int    failures  = 0;

  function automatic string where();
    if (running)
      return $sformatf("count %0d", count);
    return "reset";
  endfunction

  task automatic report(input string signal, input string got, input string want);
    failures++;
    if (failures <= PRINT_LIMIT)
      $display("mismatch in %s at %s: %s %s, expected %s", case_name, where(), signal, got, want);
  endtask

  task automatic check(input string signal, input logic got, input logic want);
    checks++;
    if (got !== want)
      report(signal, $sformatf("%b", got), $sformatf("%b", want));
  endtask

  task automatic check_code(input logic [7:0] got, input logic [7:0] want);
    checks++;
    if (got !== want)
      report("code", $sformatf("%0d", got), $sformatf("%0d", want));
  endtask

  task automatic check_reset_state();
    check("src_on", src_on, 1'b0);
    check("reset", reset, 1'b1);
    check("sink_on", sink_on, 1'b0);
    check("track", track, 1'b0);
    check("cmp_on", cmp_on, 1'b0);
    check_code(code, 8'd0);
    check("valid", valid, 1'b0);
    check("underrange", underrange, 1'b0);
    check("overrange", overrange, 1'b0);
    check("done", done, 1'b0);
  endtask

  // every output against the model, in the middle of every count
  always @(negedge clk)
    if (model_active) begin
      if (!running) begin
        check_reset_state();
      end else begin
        check("src_on", src_on, count < RESET_FIRST || count >= PREROLL_FIRST);
        check("reset", reset, count >= RESET_FIRST && count < PREDISCHARGE_FIRST);
        check("sink_on", sink_on, count >= PREDISCHARGE_FIRST && count < PREROLL_FIRST);
        check("track", track, count >= RESET_FIRST && count < PREROLL_FIRST);
        check("cmp_on", cmp_on, expect_cmp_on());
        check_code(code, expect_code);
        check("valid", valid, expect_valid);
        check("underrange", underrange, expect_under);
        check("overrange", overrange, expect_over);
        check("done", done, expect_done);
      end
    end

  // stimulus
  int unsigned seed = 32'd20240611;

  // where an asynchronous edge lands within a count, away from both clock edges
  function automatic real jitter();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return 0.05 + 0.9 * (real'(seed) / 4294967296.0);
  endfunction

  // returns at the rising edge that starts count k
  task automatic wait_count(input int k);
    do @(model_tick); while (!(running && count == k));
  endtask

  task automatic drive_at(input int k, input logic level);
    wait_count(k);
    #(jitter() * PERIOD) cmp = level;
  endtask

  task automatic drive_at_fraction(input int k, input logic level, input real fraction);
    wait_count(k);
    #(fraction * PERIOD) cmp = level;
  endtask

  // a high pulse that starts and ends inside count k, between its clock edges
  task automatic pulse_inside(input int k);
    wait_count(k);
    #(0.2 * PERIOD) cmp = 1'b1;
    #(0.5 * PERIOD) cmp = 1'b0;
  endtask

  // the load that ends the conversion under way, checked against the plan
  task automatic expect_load(input int want_code, input bit want_under, input bit want_over);
    do @(model_tick); while (!(running && ramps_ended > DISCARDED && count == LOAD_COUNT + 1));
    #(0.25 * PERIOD);
    check_code(code, 8'(want_code));
    check("valid", valid, 1'b1);
    check("underrange", underrange, want_under);
    check("overrange", overrange, want_over);
    check("done", done, 1'b1);
  endtask

  // rst asserted at a point within count k, held over a number of rising
  // edges with the comparator toggling, and released between edges
  task automatic reset_at(input int k, input real assert_at, input int edges, input real release_at);
    wait_count(k);
    reset_now(assert_at, edges, release_at);
  endtask

  task automatic reset_now(input real assert_at, input int edges, input real release_at);
    #(assert_at * PERIOD) rst = 1'b1;
    #1 check_reset_state();
    for (int edge_index = 0; edge_index < edges; edge_index++) begin
      @(posedge clk);
      if (edge_index % 97 == 5)
        #(jitter() * PERIOD) cmp = !cmp;
    end
    #(release_at * PERIOD) rst = 1'b0;
  endtask

  // the conversions after reset that load nothing; returns in the count after
  // the last one's load count, with the frame whose ramp loads under way
  task automatic expect_discarded();
    for (int skipped = 0; skipped < DISCARDED; skipped++) begin
      wait_count(RAMP_LAST);
      wait_count(LOAD_COUNT + 1);
      #(0.25 * PERIOD);
      check("valid", valid, 1'b0);
      check("done", done, 1'b0);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
  endtask

  initial begin
    #(0.3 * PERIOD) rst = 1'b1;
    #1 check_reset_state();
    repeat (4) @(posedge clk);
    #(0.6 * PERIOD) rst = 1'b0;

    // conversions after reset load nothing, whatever the comparator does,
    // and valid stays low until the first load after them
    begin_case("discarded_after_reset");
    for (int skipped = 0; skipped < DISCARDED; skipped++) begin
      drive_at(60 + skipped, 1'b1);
      drive_at(257, 1'b0);
      wait_count(LOAD_COUNT + 1);
      #(0.25 * PERIOD);
      check_code(code, 8'd0);
      check("valid", valid, 1'b0);
      check("done", done, 1'b0);
    end
    begin_case("first_after_reset");
    drive_at(120, 1'b1);
    drive_at(257, 1'b0);
    expect_load(120, 0, 0);

    // a trip at every count of the ramp
    for (int k = 0; k <= RAMP_LAST; k++) begin
      begin_case($sformatf("trip_at_%0d", k));
      drive_at(k, 1'b1);
      drive_at(RESET_FIRST + k % 3, 1'b0);
      expect_load(k, 0, 0);
    end

    // edges at the ends of the window, early and late in their count
    begin_case("edge_at_0_early");
    drive_at_fraction(0, 1'b1, 0.05);
    drive_at(257, 1'b0);
    expect_load(0, 0, 0);

    begin_case("edge_at_0_late");
    drive_at_fraction(0, 1'b1, 0.95);
    drive_at(257, 1'b0);
    expect_load(0, 0, 0);

    begin_case("edge_at_1");
    drive_at_fraction(1, 1'b1, 0.55);
    drive_at(257, 1'b0);
    expect_load(1, 0, 0);

    begin_case("edge_at_254");
    drive_at_fraction(254, 1'b1, 0.9);
    drive_at(257, 1'b0);
    expect_load(254, 0, 0);

    begin_case("edge_at_255_late");
    drive_at_fraction(255, 1'b1, 0.95);
    drive_at(256, 1'b0);
    expect_load(255, 0, 0);

    begin_case("edge_at_256");
    drive_at_fraction(256, 1'b1, 0.05);
    drive_at(258, 1'b0);
    expect_load(255, 0, 1);

    begin_case("edge_at_511");
    drive_at(511, 1'b1);
    drive_at(257, 1'b0);
    expect_load(0, 1, 0);

    begin_case("no_edge");
    expect_load(255, 0, 1);

    // comparator high all frame, over two conversions
    begin_case("high_all_frame");
    drive_at(280, 1'b1);
    expect_load(0, 1, 0);
    begin_case("high_all_frame_again");
    expect_load(0, 1, 0);

    // chatter in reset and predischarge, settling low before the pre-roll
    begin_case("chatter_reset_predischarge");
    drive_at(290, 1'b0);
    drive_at(300, 1'b1);
    drive_at(301, 1'b0);
    drive_at(330, 1'b1);
    drive_at(367, 1'b0);
    drive_at(368, 1'b1);
    drive_at(369, 1'b0);
    drive_at(420, 1'b1);
    drive_at(440, 1'b0);
    drive_at(470, 1'b1);
    drive_at(501, 1'b0);
    drive_at(77, 1'b1);
    drive_at(258, 1'b0);
    expect_load(77, 0, 0);

    // chatter that is still high at the window start
    begin_case("chatter_high_into_window");
    drive_at(310, 1'b1);
    drive_at(311, 1'b0);
    drive_at(400, 1'b1);
    drive_at(401, 1'b0);
    drive_at(499, 1'b1);
    drive_at(257, 1'b0);
    expect_load(0, 1, 0);

    // chatter in the pre-roll that has settled low by count 511
    begin_case("chatter_preroll");
    drive_at(503, 1'b1);
    drive_at(505, 1'b0);
    drive_at(508, 1'b1);
    drive_at(510, 1'b0);
    drive_at(40, 1'b1);
    drive_at(257, 1'b0);
    expect_load(40, 0, 0);

    // high into count 511 and low again within it
    begin_case("fall_in_511");
    drive_at(509, 1'b1);
    drive_at(511, 1'b0);
    drive_at(3, 1'b1);
    drive_at(257, 1'b0);
    expect_load(3, 0, 0);

    // high at the window start and low again within count 0: the
    // synchronised comparator is low at count 2, so this is no underrange
    begin_case("fall_in_0");
    drive_at(505, 1'b1);
    drive_at(0, 1'b0);
    drive_at(40, 1'b1);
    drive_at(257, 1'b0);
    expect_load(40, 0, 0);

    // only the first rising edge in the window counts
    begin_case("chatter_in_ramp");
    drive_at(50, 1'b1);
    drive_at(52, 1'b0);
    drive_at(60, 1'b1);
    drive_at(61, 1'b0);
    drive_at(200, 1'b1);
    drive_at(257, 1'b0);
    expect_load(50, 0, 0);

    begin_case("chatter_at_window_end");
    drive_at(200, 1'b1);
    drive_at(201, 1'b0);
    drive_at(202, 1'b1);
    drive_at(254, 1'b0);
    drive_at(255, 1'b1);
    drive_at(256, 1'b0);
    expect_load(200, 0, 0);

    // a pulse between two clock edges is never sampled; one that spans an
    // edge is
    begin_case("pulse_inside_count");
    pulse_inside(30);
    drive_at(90, 1'b1);
    drive_at(257, 1'b0);
    expect_load(90, 0, 0);

    begin_case("pulse_over_edge");
    drive_at_fraction(30, 1'b1, 0.8);
    drive_at_fraction(31, 1'b0, 0.2);
    drive_at(90, 1'b1);
    drive_at(257, 1'b0);
    expect_load(30, 0, 0);

    // reset mid-ramp after a trip: that conversion never loads
    begin_case("reset_mid_ramp");
    drive_at(60, 1'b1);
    reset_at(100, 0.3, 3, 0.7);
    expect_discarded();
    drive_at(300, 1'b0);
    drive_at(150, 1'b1);
    drive_at(257, 1'b0);
    expect_load(150, 0, 0);

    begin_case("reset_in_reset_phase");
    reset_at(300, 0.6, 2, 0.2);
    expect_discarded();
    drive_at(290, 1'b0);
    drive_at(10, 1'b1);
    drive_at(257, 1'b0);
    expect_load(10, 0, 0);

    begin_case("reset_in_predischarge");
    reset_at(420, 0.45, 5, 0.9);
    expect_discarded();
    drive_at(245, 1'b1);
    drive_at(257, 1'b0);
    expect_load(245, 0, 0);

    begin_case("reset_in_preroll");
    reset_at(506, 0.1, 1, 0.55);
    expect_discarded();
    drive_at(300, 1'b1);
    drive_at(400, 1'b0);
    drive_at(128, 1'b1);
    drive_at(257, 1'b0);
    expect_load(128, 0, 0);

    begin_case("reset_at_window_start");
    drive_at(0, 1'b1);
    reset_at(1, 0.6, 2, 0.4);
    expect_discarded();
    drive_at(280, 1'b0);
    drive_at(201, 1'b1);
    drive_at(257, 1'b0);
    expect_load(201, 0, 0);

    // reset in the load count, before the load's edge
    begin_case("reset_at_load");
    drive_at(33, 1'b1);
    drive_at(256, 1'b0);
    reset_at(LOAD_COUNT, 0.7, 2, 0.35);
    expect_discarded();
    drive_at(180, 1'b1);
    drive_at(257, 1'b0);
    expect_load(180, 0, 0);

    // reset while a valid code and the done strobe are out
    begin_case("reset_after_load");
    drive_at(70, 1'b1);
    drive_at(257, 1'b0);
    expect_load(70, 0, 0);
    reset_now(0.2, 2, 0.45);
    expect_discarded();
    drive_at(95, 1'b1);
    drive_at(257, 1'b0);
    expect_load(95, 0, 0);

    // a short rst pulse between two clock edges
    begin_case("reset_pulse");
    reset_at(200, 0.3, 0, 0.3);
    expect_discarded();
    drive_at(225, 1'b1);
    drive_at(257, 1'b0);
    expect_load(225, 0, 0);

    // rst held over several frames with the comparator toggling
    begin_case("reset_held");
    reset_at(150, 0.4, 3 * COUNTS + 40, 0.6);
    expect_discarded();
    drive_at(300, 1'b0);
    drive_at(111, 1'b1);
    drive_at(257, 1'b0);
    expect_load(111, 0, 0);

    // a reset among the discarded conversions starts their count again
    begin_case("reset_restarts_discard");
    reset_at(330, 0.5, 2, 0.5);
    for (int skipped = 0; skipped < DISCARDED - 1; skipped++) begin
      drive_at(90, 1'b1);
      drive_at(257, 1'b0);
      wait_count(LOAD_COUNT + 1);
      #(0.25 * PERIOD);
      check("valid", valid, 1'b0);
      check("done", done, 1'b0);
    end
    drive_at(90, 1'b1);
    reset_at(140, 0.5, 2, 0.5);
    expect_discarded();
    drive_at(300, 1'b0);
    drive_at(66, 1'b1);
    drive_at(257, 1'b0);
    expect_load(66, 0, 0);

    // free running again after the resets
    begin_case("after_resets");
    drive_at(255, 1'b1);
    drive_at(257, 1'b0);
    expect_load(255, 0, 0);
    begin_case("after_resets_no_edge");
    expect_load(255, 0, 1);

    repeat (20) @(posedge clk);
    $display("checks = %0d", checks);
    $display("loads = %0d", loads);
    $display("failures = %0d", failures);
    $display("end of conversion_control_tb");
    $finish;
  end

  initial begin
    repeat (CYCLE_LIMIT) @(posedge clk);
    $display("cycle limit of %0d reached in %s", CYCLE_LIMIT, case_name);
    $finish;
  end

endmodule
