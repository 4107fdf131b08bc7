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
  string path;
  int file;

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

    // Write the differential output for the settling measurement
    if (!$value$plusargs("wave=%s", path)) path = "model_step.dat";
    file = $fopen(path, "w");
    $fdisplay(file, "time vod");
    for (int index = 0; index < SAMPLES; index++)
      $fdisplay(file, "%.4e %.9e", (index + 1.5) * STEP_NS * 1.0e-9, vod[index]);
    $fclose(file);
    $finish;
  end

endmodule
