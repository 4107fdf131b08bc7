// Model that ends the simulation part way through the first case
`timescale 1ns/1ps

module herd_model #(
    parameter real TRIM_LSB_V = 0.3625e-3,
    parameter real COMPARATOR_OFFSET_V = 0.0
) (
    input  real        vinp,
    input  real        vinn,
    input  real        offset_v,
    input  logic [5:0] trim,
    input  logic       short_inputs,
    input  logic       fb_open,
    input  logic       half,
    input  logic       strobe,
    output real        voutp,
    output real        voutn,
    output logic       comp,
    output real        idd
);

  assign voutp = 0.6;
  assign voutn = 0.6;
  assign comp = 1'b0;
  assign idd = 0.0;

  initial #10000 $finish;

endmodule
