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
  logic [8:0] count;
  logic [8:0] count_next;
  logic       src_next;
  logic       reset_next;
  logic       sink_next;
  logic       track_next;
  logic       cmp_on_next;
  logic       phase_change;
  logic       phase_clk;
  logic       sync_enable;
  logic       sync_clk;
  logic       flag_enable;
  logic       flag_clk;
  logic       compare_meta;
  logic       compare_sync;
  logic       compare_last;
  logic       compare_rise;
  logic       window_start;
  logic       in_window;
  logic       armed;
  logic [SEEN_BITS - 1:0] ramps_seen;
  logic       found;
  logic       below_window;
  logic [7:0] trip_code;
  logic       capture;
  logic       capture_clk;
  logic       load;
  logic       load_clk;

  // reset synchroniser
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      reset_hold <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_hold <= 1'b1;
      reset_n    <= reset_hold;
    end
  end

  // counter
  assign count_next = count + 9'd1;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      count <= RESET_FIRST;
    else
      count <= count_next;
  end

  // phase decode, clocked only when a line changes
  assign src_next     = count_next < RESET_FIRST || count_next >= PREROLL_FIRST;
  assign reset_next   = count_next >= RESET_FIRST && count_next < PREDISCHARGE_FIRST;
  assign sink_next    = count_next >= PREDISCHARGE_FIRST && count_next < PREROLL_FIRST;
  assign track_next   = count_next >= RESET_FIRST && count_next < HOLD_FIRST;
  assign cmp_on_next  = count_next >= CMP_ON_FIRST || (cmp_on && count_next <= WINDOW_LAST && !(in_window && found));
  assign phase_change = {src_next, reset_next, sink_next, track_next, cmp_on_next}
                        != {src_on, reset, sink_on, track, cmp_on};

  clock_gate phase_gate (
    .clk       (clk),
    .enable    (phase_change),
    .gated_clk (phase_clk)
  );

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

  // comparator synchroniser, clocked from count 509 to the window's end
  // so that it holds fresh samples from count 0 on
  assign sync_enable = count >= SYNC_FIRST || count <= WINDOW_LAST;

  clock_gate sync_gate (
    .clk       (clk),
    .enable    (sync_enable),
    .gated_clk (sync_clk)
  );

  always_ff @(posedge sync_clk or negedge reset_n) begin
    if (!reset_n) begin
      compare_meta <= 1'b0;
      compare_sync <= 1'b0;
      compare_last <= 1'b0;
    end else begin
      compare_meta <= cmp;
      compare_sync <= compare_meta;
      compare_last <= compare_sync;
    end
  end

  assign compare_rise = compare_sync && !compare_last;

  // trip capture
  assign window_start = count == WINDOW_FIRST;
  assign in_window    = count > WINDOW_FIRST && count <= WINDOW_LAST;
  assign capture      = window_start || (in_window && !found && compare_rise);

  clock_gate capture_gate (
    .clk       (clk),
    .enable    (capture),
    .gated_clk (capture_clk)
  );

  always_ff @(posedge capture_clk or negedge reset_n) begin
    if (!reset_n) begin
      found        <= 1'b0;
      below_window <= 1'b0;
      trip_code    <= 8'd0;
    end else begin
      found        <= window_start ? compare_sync : 1'b1;
      below_window <= window_start && compare_sync && compare_last;
      trip_code    <= window_start ? 8'd0 : 8'(count - WINDOW_FIRST);
    end
  end

  // a code is stored only from the first whole ramp after the discarded ones
  assign flag_enable = load || done || (window_start && !armed);

  clock_gate flag_gate (
    .clk       (clk),
    .enable    (flag_enable),
    .gated_clk (flag_clk)
  );

  always_ff @(posedge flag_clk or negedge reset_n) begin
    if (!reset_n)
      ramps_seen <= '0;
    else if (window_start && !armed)
      ramps_seen <= ramps_seen + 1'b1;
  end

  assign armed = ramps_seen > SEEN_BITS'(DISCARDED);

  assign load = armed && count == LOAD_COUNT;

  // result register, clocked only at the load
  clock_gate load_gate (
    .clk       (clk),
    .enable    (load),
    .gated_clk (load_clk)
  );

  always_ff @(posedge load_clk or negedge reset_n) begin
    if (!reset_n) begin
      code       <= 8'd0;
      valid      <= 1'b0;
      underrange <= 1'b0;
      overrange  <= 1'b0;
    end else begin
      code       <= found ? trip_code : 8'd255;
      valid      <= 1'b1;
      underrange <= below_window;
      overrange  <= !found;
    end
  end

  // one-count strobe with each new code
  always_ff @(posedge flag_clk or negedge reset_n) begin
    if (!reset_n)
      done <= 1'b0;
    else
      done <= load;
  end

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
