// HERD model step testbench

`timescale 1ns/1ps

module step_tb;

  localparam real STEP_NS = 0.1;
  localparam real EDGE_NS = 1.0;
  localparam real STEP_AT_NS = 1000.0;
  localparam int SAMPLES = 20000;

  real vinp, vinn, voutp, voutn, idd;
  real level;
  logic comp;
  real vod[SAMPLES];
  real vlow, vhigh, band, settle_ns, error;
  int count;

  herd_model #(
`include "herd_params.vh"
  ) dut (
      .vinp(vinp),
      .vinn(vinn),
      .offset_v(0.0),
      .trim(6'b100000),
      .short_inputs(1'b0),
      .fb_open(1'b0),
      .half(1'b0),
      .strobe(1'b0),
      .voutp(voutp),
      .voutn(voutn),
      .comp(comp),
      .idd(idd)
  );

  initial begin
    // Hold -0.1 V, then ramp to +0.1 V over one edge
    vinp = 0.15;
    vinn = 0.25;
    #(0.5 * STEP_NS);
    for (int index = 0; index < SAMPLES; index++) begin
      level = (index * STEP_NS - STEP_AT_NS) / EDGE_NS;
      if (level < 0.0) level = 0.0;
      if (level > 1.0) level = 1.0;
      vinp = 0.15 + 0.1 * level;
      vinn = 0.25 - 0.1 * level;
      #(STEP_NS);
      vod[index] = voutp - voutn;
    end

    // Average the levels over the last 90 ns of each half
    vlow = 0.0;
    vhigh = 0.0;
    count = 0;
    for (int index = 9000; index < 9900; index++) begin
      vlow += vod[index];
      vhigh += vod[index + 10000];
      count++;
    end
    vlow /= count;
    vhigh /= count;

    // Find the last exit from the 0.1% band
    band = 0.001 * (vhigh - vlow);
    if (band < 0.0) band = -band;
    settle_ns = 0.0;
    for (int index = 10000; index < SAMPLES; index++) begin
      error = vod[index] - vhigh;
      if (error < 0.0) error = -error;
      if (error > band) settle_ns = (index + 1) * STEP_NS - STEP_AT_NS;
    end

    $display("model_vlow = %.6f", vlow);
    $display("model_vhigh = %.6f", vhigh);
    $display("model_gain = %.6f", (vhigh - vlow) / 0.2);
    $display("settle_model_ns = %.3f", settle_ns);
    $finish;
  end

endmodule
