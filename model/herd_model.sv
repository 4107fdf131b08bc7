// HERD real-number model

`timescale 1ns/1ps

// The fitted parameters have no defaults, so that no instance runs on a stale fit. Give them from
// a model bench run's herd_params.vh, or include herd_params_tt.vh for the committed fit at tt.
module herd_model #(
    // time step of the state update
    parameter real TIME_STEP_NS = 0.1,

    // feedback network
    parameter real RF_OHM,
    parameter real RIN_OHM,
    parameter real RSOURCE_OHM = 500.0,
    parameter real SHORT_SWITCH_OHM = 10.0,
    parameter real SUM_SWITCH_OHM = 150.0,
    parameter real INPUT_POLE_HZ,

    // open-loop amplifier: A0 (1 + s/wz) exp(-s td) / ((1 + s/wp1) (1 + s/wp2))
    parameter real A0,
    parameter real P1_HZ,
    parameter real P2_HZ,
    parameter real Z_HZ,
    parameter real DELAY_NS,
    parameter real SLEW_V_PER_US,
    parameter real SWING_V,
    parameter real COMPRESSION,

    // offset trim
    parameter real LSB_V,
    parameter real BIT0_LSB,
    parameter real BIT1_LSB,
    parameter real BIT2_LSB,
    parameter real BIT3_LSB,
    parameter real BIT4_LSB,
    parameter real BIT5_LSB,
    parameter real CENTRE_LSB = 0.5,
    parameter real HALF_LSB = 0.5,

    // comparator
    parameter real COMPARATOR_OFFSET_V = 0.0,

    // common mode and supply
    parameter real VOCM_V,
    parameter real IDD_A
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

  localparam real PI = 3.141592653589793;
  localparam real DT = TIME_STEP_NS * 1.0e-9;
  localparam real WP1 = 2.0 * PI * P1_HZ;
  localparam real WP2 = 2.0 * PI * P2_HZ;
  localparam real SLEW = SLEW_V_PER_US * 1.0e6;

  // feedback factors with the source in the loop and with the pins joined
  localparam real RLOOP = RIN_OHM + RSOURCE_OHM;
  localparam real BETA = RLOOP / (RLOOP + RF_OHM);
  localparam real FEED = RF_OHM / (RLOOP + RF_OHM);
  localparam real BETA_SHORT = RIN_OHM / (RIN_OHM + RF_OHM);
  localparam real FEED_SHORT = RF_OHM / (RIN_OHM + RF_OHM);

  // share of the second pole's output that passes the zero at once
  localparam real ZERO_SHARE = P2_HZ / Z_HZ;
  localparam real P2_DECAY = 1.0 - $exp(-WP2 * DT);
  // The update reads the output of the previous step, which is one step of delay already
  localparam int DELAY_STEPS = (DELAY_NS > 1.5 * TIME_STEP_NS) ? $rtoi(DELAY_NS / TIME_STEP_NS - 0.5) : 0;
  localparam int HISTORY = 1024;
  localparam real INPUT_DECAY = 1.0 - $exp(-2.0 * PI * INPUT_POLE_HZ * DT);

  real integrator;
  real lagged;
  real vod;
  real vsource;
  real vpins;
  real vid;
  real forward;
  real trim_lsb;
  real drive;
  real rate;
  real history[HISTORY];
  int head;

  // Sum the DAC currents, X1P minus X1N, in LSB
  function automatic real dac_lsb(input logic [5:0] code, input logic half_on);
    real total;
    total = 0.5 * ((code[0] === 1'b1) ? BIT0_LSB : -BIT0_LSB)
          + 0.5 * ((code[1] === 1'b1) ? BIT1_LSB : -BIT1_LSB)
          + 0.5 * ((code[2] === 1'b1) ? BIT2_LSB : -BIT2_LSB)
          + 0.5 * ((code[3] === 1'b1) ? BIT3_LSB : -BIT3_LSB)
          + 0.5 * ((code[4] === 1'b1) ? BIT4_LSB : -BIT4_LSB)
          + 0.5 * ((code[5] === 1'b1) ? BIT5_LSB : -BIT5_LSB)
          - CENTRE_LSB;
    if (half_on === 1'b1) total = total - HALF_LSB;
    return total;
  endfunction

  initial begin
    integrator = 0.0;
    forward = 0.0;
    lagged = 0.0;
    vod = 0.0;
    comp = 1'b0;
    head = 0;
    for (int index = 0; index < HISTORY; index++) history[index] = 0.0;
    if (DELAY_STEPS >= HISTORY) $fatal(1, "DELAY_NS spans more than %0d steps", HISTORY - 1);
    voutp = VOCM_V;
    voutn = VOCM_V;
    idd = IDD_A;
  end

  always #(TIME_STEP_NS) begin
    // Apply the input switches
    vsource = vinp - vinn;
    if (short_inputs === 1'b1)
      vpins = vsource * SHORT_SWITCH_OHM / (SHORT_SWITCH_OHM + 2.0 * RSOURCE_OHM);
    else
      vpins = vsource;

    // Form the OTA input from the network, the offset and the trim
    // The lead capacitor across Rf makes the source's path to the summing node lag the
    // feedback path, so the source's share passes its own pole.
    // Current steered into X1P pulls OUTP down, so the trim enters with a negative sign.
    if (fb_open === 1'b1)
      forward = forward + (vpins * SUM_SWITCH_OHM / (SUM_SWITCH_OHM + 2.0 * RIN_OHM) - forward) * INPUT_DECAY;
    else if (short_inputs === 1'b1)
      forward = forward + (FEED_SHORT * vpins - forward) * INPUT_DECAY;
    else
      forward = forward + (FEED * vsource - forward) * INPUT_DECAY;
    trim_lsb = dac_lsb(trim, half);
    vid = forward + FEED * offset_v - LSB_V * trim_lsb;
    if (fb_open !== 1'b1) vid = vid - ((short_inputs === 1'b1) ? BETA_SHORT : BETA) * vod;

    // Integrate the first stage with its slew limit
    // The loss grows with the swing, so that the DC gain falls at large outputs while the
    // gain-bandwidth stays that of Cc.
    drive = A0 * vid;
    rate = WP1 * (drive - integrator * (1.0 + COMPRESSION * (integrator / SWING_V) ** 2));
    if (rate > SLEW) rate = SLEW;
    if (rate < -SLEW) rate = -SLEW;
    integrator = integrator + rate * DT;
    if (integrator > SWING_V) integrator = SWING_V;
    if (integrator < -SWING_V) integrator = -SWING_V;

    // Pass the second pole, the zero and the excess delay
    lagged = lagged + (integrator - lagged) * P2_DECAY;
    history[head] = ZERO_SHARE * integrator + (1.0 - ZERO_SHARE) * lagged;
    vod = history[(head + HISTORY - DELAY_STEPS) % HISTORY];
    head = (head + 1) % HISTORY;

    voutp = VOCM_V + 0.5 * vod;
    voutn = VOCM_V - 0.5 * vod;
    idd = IDD_A;
  end

  // Decide on the rising strobe
  always @(posedge strobe) comp <= (voutp - voutn + COMPARATOR_OFFSET_V) > 0.0;

endmodule
