// HERD trim search for d_cosim

// Pack the ports into one input and one output vector, because vlnggen reorders separate ports.
// Index 0 of each XSPICE port list is the most significant bit.
module herd_trim_sar_cosim (
    input  logic [2:0] DIGITAL_IN,
    output logic [9:0] DIGITAL_OUT
);

  logic [5:0] trim;
  logic       short_inputs;
  logic       fb_open;
  logic       strobe;
  logic       done;

  herd_trim_sar sar (
      .CLK    (DIGITAL_IN[2]),
      .RST_N  (DIGITAL_IN[1]),
      .COMP   (DIGITAL_IN[0]),
      .TRIM   (trim),
      .SHORT  (short_inputs),
      .FB_OPEN(fb_open),
      .STROBE (strobe),
      .DONE   (done)
  );

  assign DIGITAL_OUT = {trim, short_inputs, fb_open, strobe, done};

endmodule
