  logic       clk = 1'b0;
  logic       rst = 1'b0;
  logic       cmp = 1'b0;
  logic       src_on;
  logic       reset;
  logic       sink_on;
  logic       track;
  logic       cmp_on;
  logic [7:0] code;
  logic       valid;
  logic       underrange;
  logic       overrange;
  logic       done;

  conversion_control dut (
    .clk        (clk),
    .rst        (rst),
    .cmp        (cmp),
    .src_on     (src_on),
    .reset      (reset),
    .sink_on    (sink_on),
    .track      (track),
    .cmp_on     (cmp_on),
    .code       (code),
    .valid      (valid),
    .underrange (underrange),
    .overrange  (overrange),
    .done       (done)
  );

  always #(PERIOD / 2) clk = !clk;
