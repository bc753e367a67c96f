// d_cosim reorders the ports of the loaded module, so the control crosses as
// one input and one output vector. d_cosim lists each vector MSB first.
//   digital_in  = {rst, cmp, clk}
//   digital_out = {cmp_on, done, overrange, underrange, valid, code[7:0], track, sink_on, reset, src_on}
module conversion_cosim (
  input  logic [2:0]  digital_in,
  output logic [16:0] digital_out
);

  logic [7:0] code;
  logic       src_on;
  logic       reset;
  logic       sink_on;
  logic       track;
  logic       cmp_on;
  logic       valid;
  logic       underrange;
  logic       overrange;
  logic       done;

  conversion_control control (
    .clk        (digital_in[0]),
    .cmp        (digital_in[1]),
    .rst        (digital_in[2]),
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

  assign digital_out = {cmp_on, done, overrange, underrange, valid, code, track, sink_on, reset, src_on};

endmodule
