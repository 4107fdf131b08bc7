// Model with its comparator stuck high
`timescale 1ns/1ps

module herd_model #(
    parameter real RF_OHM = 34.0e3,
    parameter real RIN_OHM = 8.0e3,
    parameter real RSOURCE_OHM = 500.0,
    parameter real INPUT_POLE_HZ = 16.0e6,
    parameter real A0 = 1500.0,
    parameter real P1_HZ = 50.0e3,
    parameter real P2_HZ = 11.0e6,
    parameter real Z_HZ = 18.0e6,
    parameter real DELAY_NS = 1.7,
    parameter real SLEW_V_PER_US = 45.0,
    parameter real SWING_V = 1.1,
    parameter real COMPRESSION = 0.2,
    parameter real LSB_V = 0.29e-3,
    parameter real BIT0_LSB = 1.0,
    parameter real BIT1_LSB = 2.0,
    parameter real BIT2_LSB = 4.0,
    parameter real BIT3_LSB = 8.0,
    parameter real BIT4_LSB = 16.0,
    parameter real BIT5_LSB = 32.0,
    parameter real CENTRE_LSB = 0.5,
    parameter real COMPARATOR_OFFSET_V = 0.0,
    parameter real VOCM_V = 0.6,
    parameter real IDD_A = 0.55e-3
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
  assign comp = 1'b1;
  assign idd = 0.0;

endmodule
