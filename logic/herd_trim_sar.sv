// HERD start-up trim search

module herd_trim_sar (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       COMP,
    output logic [5:0] TRIM,
    output logic       SHORT,
    output logic       FB_OPEN,
    output logic       STROBE,
    output logic       DONE
);

  typedef enum logic [2:0] {
    IDLE,
    ENTRY,
    PRESET,
    INTEGRATE,
    DECIDE,
    HOLD
  } phase_t;

  phase_t     phase, phase_next;
  logic [5:0] trial, trial_next;
  logic [5:0] code, code_next;
  logic [1:0] reset_sync;
  logic       reset_n;

  // Synchronise the reset release
  // RST_N comes from the system and is asynchronous to CLK, so it clears every flop at once but
  // reaches them released only through two flops, two clock cycles later.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Choose the next phase
  always_comb begin
    phase_next = phase;
    trial_next = trial;
    code_next  = code;
    case (phase)
      IDLE:      phase_next = ENTRY;
      ENTRY:     phase_next = PRESET;
      PRESET:    phase_next = INTEGRATE;
      INTEGRATE: begin
        phase_next = DECIDE;
        if (COMP) code_next = code | trial;
      end
      DECIDE: begin
        if (trial == 6'b000001) begin
          phase_next = HOLD;
        end else begin
          phase_next = PRESET;
          trial_next = trial >> 1;
        end
      end
      default:   phase_next = HOLD;
    endcase
  end

  // Register the state and the outputs
  // Every output comes straight from a flop so that no decode glitch reaches a switch or the DAC.
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      phase   <= IDLE;
      trial   <= 6'b100000;
      code    <= 6'b000000;
      TRIM    <= 6'b100000;
      SHORT   <= 1'b0;
      FB_OPEN <= 1'b0;
      DONE    <= 1'b0;
    end else begin
      phase   <= phase_next;
      trial   <= trial_next;
      code    <= code_next;
      TRIM    <= (phase_next == DECIDE || phase_next == HOLD) ? code_next : (code_next | trial_next);
      SHORT   <= (phase_next != IDLE) && (phase_next != HOLD);
      FB_OPEN <= (phase_next == INTEGRATE);
      DONE    <= (phase_next == HOLD);
    end
  end

  // Raise the strobe half a cycle into integration
  // Clocking it on the falling edge leaves half a cycle for the comparator to latch before the decision edge.
  always_ff @(negedge CLK or negedge reset_n) begin
    if (!reset_n) STROBE <= 1'b0;
    else STROBE <= FB_OPEN;
  end

endmodule
