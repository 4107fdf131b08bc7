// HERD model linearity records

`timescale 1ns/1ps

module linearity_tb;

  localparam real PI = 3.141592653589793;
  localparam real SAMPLE_NS = 100.0;
  localparam int RAMP_SAMPLES = 2048;
  localparam int SINE_SAMPLES = 4096;
  localparam int SINE_CYCLES = 401;
  localparam real SETTLE_NS = 2000.0;
  localparam real AMPLITUDE_V = 0.1;

  real vinp, vinn, voutp, voutn, idd, source;
  logic comp;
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

  // Drive the source from a function of time
  task automatic drive(input real level);
    source = level;
    vinp = 0.2 + 0.5 * level;
    vinn = 0.2 - 0.5 * level;
  endtask

  initial begin
    if (!$value$plusargs("out=%s", path)) path = "linearity.dat";
    file = $fopen(path, "w");
    $fdisplay(file, "record source vod");

    // Ramp slowly over the full scale, one step a sample
    drive(-AMPLITUDE_V);
    #(SETTLE_NS);
    for (int index = 0; index < RAMP_SAMPLES; index++) begin
      for (int part = 0; part < 100; part++) begin
        drive(-AMPLITUDE_V + 2.0 * AMPLITUDE_V * (index + part / 100.0) / RAMP_SAMPLES);
        #(SAMPLE_NS / 100.0);
      end
      $fdisplay(file, "ramp %.9e %.9e", source, voutp - voutn);
    end

    // Run a coherent sine and sample it at 10 MS/s
    for (int index = -SINE_SAMPLES / 8; index < SINE_SAMPLES; index++) begin
      for (int part = 0; part < 100; part++) begin
        drive(AMPLITUDE_V * $sin(2.0 * PI * SINE_CYCLES * (index + part / 100.0) / SINE_SAMPLES));
        #(SAMPLE_NS / 100.0);
      end
      if (index >= 0) $fdisplay(file, "sine %.9e %.9e", source, voutp - voutn);
    end
    $fclose(file);
    $finish;
  end

endmodule
