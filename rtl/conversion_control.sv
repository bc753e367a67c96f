module conversion_control (
  input  logic       clk,
  input  logic       rst,
  input  logic       cmp,
  output logic       src_on,
  output logic       reset,
  output logic       sink_on,
  output logic       track,
  output logic       cmp_on,
  output logic [7:0] code,
  output logic       valid,
  output logic       underrange,
  output logic       overrange,
  output logic       done
);

  // phase plan
  // the predischarge lasts 134 counts and the rise 10 + 124, so v_lin crosses
  // V_MID at count 124 and the ramp, some four counts behind through the load
  // filter and the sinh cell, is centred near count 128
  localparam logic [8:0] RESET_FIRST        = 9'd256;
  localparam logic [8:0] PREDISCHARGE_FIRST = 9'd368;
  localparam logic [8:0] PREROLL_FIRST      = 9'd502;
  localparam logic [8:0] HOLD_FIRST         = PREROLL_FIRST;

  // the synchroniser delays the comparator by two counts
  localparam logic [8:0] WINDOW_FIRST = 9'd2;
  localparam logic [8:0] WINDOW_LAST  = 9'd257;
  localparam logic [8:0] LOAD_COUNT   = 9'd258;
  localparam logic [8:0] SYNC_FIRST   = 9'd509;

  // the comparator is biased from while the hold still tracks, so that its
  // turn-on kick lands on the tracking input, until its trip is latched
  localparam logic [8:0] CMP_ON_FIRST = 9'd480;

  // the ramp chain settles over the first conversions after reset (at
  // ss_cold from power-up the first ramp clamps, the second crosses four
  // counts late and the third a fifth of a count), so three are discarded
  localparam int DISCARDED = 3;
  localparam int SEEN_BITS = $clog2(DISCARDED + 2);

  logic       reset_hold;
  logic       reset_n;
  logic       clk_n;
  logic [8:0] count_next;
  logic [8:0] count_next_n;
  logic       near_block;
  logic [1:0] block_bits;
  logic       near_edge;
  logic [1:0] edge_bits;
  logic [8:0] decode_count;
  logic       src_next;
  logic       reset_next;
  logic       sink_next;
  logic       track_next;
  logic       cmp_on_next;
  logic       phase_change;
  logic       sync_enable;
  logic       sync_clk;
  logic       event_enable;
  logic       event_clk;
  logic       reset_clk;
  logic       phase_clk;
  logic       capture;
  logic       capture_clk;
  logic       discard_step;
  logic       discard_clk;
  logic       load_clk;
  logic       compare_meta;
  logic       compare_sync;
  logic       before_window;
  logic       window_start;
  logic       in_window;
  logic       trip;
  logic       armed;
  logic [SEEN_BITS - 1:0] ramps_seen;
  logic       found;
  logic       below_window;
  logic [7:0] capture_count;
  logic [7:0] trip_count;
  logic       load;

  // reset synchroniser, clocked through its own gate until it releases
  always_ff @(posedge reset_clk or posedge rst) begin
    if (rst) begin
      reset_hold <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_hold <= 1'b1;
      reset_n    <= reset_hold;
    end
  end

  // ripple counter
  // only the first stage sees the clock, on its falling edge, and each later
  // stage toggles as the one before it falls. The count thus runs half a count
  // ahead and has settled long before the rising edge, and at that edge it
  // holds the count the edge starts. The last stage holds its bit inverted,
  // so the count resets to 256.
  assign clk_n = !clk;

  ripple_stage stage_0 (.clock(clk_n),           .reset_n, .count(count_next[0]),   .count_n(count_next_n[0]));
  ripple_stage stage_1 (.clock(count_next_n[0]), .reset_n, .count(count_next[1]),   .count_n(count_next_n[1]));
  ripple_stage stage_2 (.clock(count_next_n[1]), .reset_n, .count(count_next[2]),   .count_n(count_next_n[2]));
  ripple_stage stage_3 (.clock(count_next_n[2]), .reset_n, .count(count_next[3]),   .count_n(count_next_n[3]));
  ripple_stage stage_4 (.clock(count_next_n[3]), .reset_n, .count(count_next[4]),   .count_n(count_next_n[4]));
  ripple_stage stage_5 (.clock(count_next_n[4]), .reset_n, .count(count_next[5]),   .count_n(count_next_n[5]));
  ripple_stage stage_6 (.clock(count_next_n[5]), .reset_n, .count(count_next[6]),   .count_n(count_next_n[6]));
  ripple_stage stage_7 (.clock(count_next_n[6]), .reset_n, .count(count_next[7]),   .count_n(count_next_n[7]));
  ripple_stage stage_8 (.clock(count_next_n[7]), .reset_n, .count(count_next_n[8]), .count_n(count_next[8]));

  // the count's four fast bits reach the decode only near a count where one
  // of its outputs changes, and read as zero elsewhere, which keeps their
  // toggling off most of the logic. Bits 3 and 2 pass in the 16-count blocks
  // that hold such a count, and bits 1 and 0 in the 4-count blocks.
  function automatic logic near(input logic [8:0] value, input logic [8:0] mask);
    near = ((value ^ RESET_FIRST) & mask) == 9'd0
           || ((value ^ PREDISCHARGE_FIRST) & mask) == 9'd0
           || ((value ^ PREROLL_FIRST) & mask) == 9'd0
           || ((value ^ CMP_ON_FIRST) & mask) == 9'd0
           || ((value ^ WINDOW_FIRST) & mask) == 9'd0
           || ((value ^ (WINDOW_FIRST + 9'd2)) & mask) == 9'd0
           || ((value ^ (WINDOW_LAST + 9'd1)) & mask) == 9'd0
           || ((value ^ (WINDOW_LAST + 9'd2)) & mask) == 9'd0
           || ((value ^ (LOAD_COUNT + 9'd2)) & mask) == 9'd0
           || ((value ^ (SYNC_FIRST + 9'd1)) & mask) == 9'd0;
  endfunction

  assign near_block = near(count_next, 9'b111110000);

  hold_low block_hold [1:0] (
    .data   (count_next[3:2]),
    .enable (near_block),
    .gated  (block_bits)
  );

  assign near_edge = near({count_next[8:4], block_bits, 2'b00}, 9'b111111100);

  hold_low edge_hold [1:0] (
    .data   (count_next[1:0]),
    .enable (near_edge),
    .gated  (edge_bits)
  );

  assign decode_count = {count_next[8:4], block_bits, edge_bits};

  // phase decode
  assign src_next     = decode_count < RESET_FIRST || decode_count >= PREROLL_FIRST;
  assign reset_next   = decode_count >= RESET_FIRST && decode_count < PREDISCHARGE_FIRST;
  assign sink_next    = decode_count >= PREDISCHARGE_FIRST && decode_count < PREROLL_FIRST;
  assign track_next   = decode_count >= RESET_FIRST && decode_count < HOLD_FIRST;
  assign cmp_on_next  = decode_count >= CMP_ON_FIRST
                        || (cmp_on && decode_count <= WINDOW_LAST && !(in_window && found));
  assign phase_change = {src_next, reset_next, sink_next, track_next, cmp_on_next}
                        != {src_on, reset, sink_on, track, cmp_on};

  // window decode, on the count that the coming edge starts, so a test for
  // the count k that the edge ends reads k + 1
  assign before_window = decode_count == WINDOW_FIRST;
  assign window_start  = decode_count == WINDOW_FIRST + 9'd1;
  assign in_window     = decode_count > WINDOW_FIRST + 9'd1 && decode_count <= WINDOW_LAST + 9'd1;
  assign trip          = in_window && !found && compare_sync;

  // clock gates
  // the synchroniser is clocked from count 509 until the trip is found or the
  // window ends, so that it holds fresh samples from count 0 on. The event
  // gate passes that clock only at the counts where a rare register changes,
  // and the gates behind it pass each group of those its own edges, so the
  // phase lines see only their own changes and the reset synchroniser none
  // once released.
  assign capture      = before_window || window_start || trip;
  assign discard_step = window_start && !armed;
  assign event_enable = !reset_n || phase_change || capture || load || done;
  assign sync_enable  = decode_count > SYNC_FIRST || decode_count <= WINDOW_FIRST + 9'd1
                        || (decode_count <= WINDOW_LAST + 9'd1 && !found);

  clock_gate sync_gate (
    .clk       (clk),
    .enable    (sync_enable || event_enable),
    .gated_clk (sync_clk)
  );

  clock_gate event_gate (
    .clk       (sync_clk),
    .enable    (event_enable),
    .gated_clk (event_clk)
  );

  clock_gate reset_gate (
    .clk       (event_clk),
    .enable    (!reset_n),
    .gated_clk (reset_clk)
  );

  clock_gate phase_gate (
    .clk       (event_clk),
    .enable    (phase_change),
    .gated_clk (phase_clk)
  );

  clock_gate capture_gate (
    .clk       (event_clk),
    .enable    (capture),
    .gated_clk (capture_clk)
  );

  clock_gate discard_gate (
    .clk       (event_clk),
    .enable    (discard_step),
    .gated_clk (discard_clk)
  );

  clock_gate load_gate (
    .clk       (event_clk),
    .enable    (load),
    .gated_clk (load_clk)
  );

  // phase lines
  always_ff @(posedge phase_clk or negedge reset_n) begin
    if (!reset_n) begin
      src_on  <= 1'b0;
      reset   <= 1'b1;
      sink_on <= 1'b0;
      track   <= 1'b0;
      cmp_on  <= 1'b0;
    end else begin
      src_on  <= src_next;
      reset   <= reset_next;
      sink_on <= sink_next;
      track   <= track_next;
      cmp_on  <= cmp_on_next;
    end
  end

  // comparator synchroniser
  always_ff @(posedge sync_clk or negedge reset_n) begin
    if (!reset_n) begin
      compare_meta <= 1'b0;
      compare_sync <= 1'b0;
    end else begin
      compare_meta <= cmp;
      compare_sync <= compare_meta;
    end
  end

  // trip capture
  // below_window takes the comparator of count 511 a count ahead of the
  // window, so the synchroniser needs no third flop. Only the first high
  // sample after a low one at the window start is a trip, since the search
  // stops once found is set. The count reaches trip_count only while a
  // capture is due, to keep its toggling off the flops' inputs.
  hold_low capture_hold [7:0] (
    .data   (count_next[7:0]),
    .enable (capture),
    .gated  (capture_count)
  );

  always_ff @(posedge capture_clk or negedge reset_n) begin
    if (!reset_n) begin
      found        <= 1'b0;
      below_window <= 1'b0;
      trip_count   <= 8'd0;
    end else begin
      trip_count <= capture_count;
      if (before_window) begin
        below_window <= compare_sync;
      end else begin
        found        <= window_start ? compare_sync : 1'b1;
        below_window <= below_window && compare_sync && window_start;
      end
    end
  end

  // a code is stored only from the first whole ramp after the discarded ones
  always_ff @(posedge discard_clk or negedge reset_n) begin
    if (!reset_n)
      ramps_seen <= '0;
    else
      ramps_seen <= ramps_seen + 1'b1;
  end

  assign armed = ramps_seen > SEEN_BITS'(DISCARDED);

  assign load = armed && decode_count == LOAD_COUNT + 9'd1;

  // result register
  always_ff @(posedge load_clk or negedge reset_n) begin
    if (!reset_n) begin
      code       <= 8'd0;
      valid      <= 1'b0;
      underrange <= 1'b0;
      overrange  <= 1'b0;
    end else begin
      code       <= found ? trip_count - 8'(WINDOW_FIRST + 9'd1) : 8'd255;
      valid      <= 1'b1;
      underrange <= below_window;
      overrange  <= !found;
    end
  end

  // one-count strobe with each new code
  always_ff @(posedge event_clk or negedge reset_n) begin
    if (!reset_n)
      done <= 1'b0;
    else
      done <= load;
  end

endmodule

module ripple_stage (
  input  logic clock,
  input  logic reset_n,
  output logic count,
  output logic count_n
);

`ifdef SYNTHESIS
  sg13g2_dfrbpq_1 cell (
    .CLK     (clock),
    .D       (count_n),
    .RESET_B (reset_n),
    .Q       (count)
  );

  sg13g2_inv_1 invert (
    .A (count),
    .Y (count_n)
  );
`else
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      count <= 1'b0;
    else
      count <= count_n;

  assign count_n = !count;
`endif

endmodule

// latch-based clock gate: the enable is taken while the clock is low, so the
// gated clock carries whole high phases only
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 cell (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk && enable_latched;
`endif

endmodule

// an AND gate that synthesis keeps, so that a fast input stops at it while
// the enable is low
module hold_low (
  input  logic data,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sg13g2_and2_1 cell (
    .A (data),
    .B (enable),
    .X (gated)
  );
`else
  assign gated = data && enable;
`endif

endmodule
