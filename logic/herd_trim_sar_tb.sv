// HERD trim search around the model
`timescale 1ns/1ps

module herd_trim_sar_tb;

  localparam real CLOCK_PERIOD_NS = 1000.0;
  localparam real SOURCE_CM_V = 0.2;
  localparam real FULL_SCALE_SOURCE_V = 0.1;
  localparam int SYNC_CYCLES = 2;
  localparam logic [5:0] MID_CODE = 6'b100000;

  // RST_N starts unknown, as from the system at power-up, so that its first assertion is an edge
  logic       rst_n;
  logic       clk = 1'b0;
  logic       comp;
  logic [5:0] trim;
  logic       short_inputs;
  logic       fb_open;
  logic       strobe;
  logic       done;
  real        vinp = SOURCE_CM_V;
  real        vinn = SOURCE_CM_V;
  real        offset_v = 0.0;
  real        voutp;
  real        voutn;
  real        idd;

  real        lsb_v;
  real        feed;
  real        bit_weight[6];
  int         failures = 0;
  int         listed_misses = 0;
  int         case_errors;
  string      case_name;

  // Cases that fail and stay in as listed misses
  // A full-scale source leaves about 1 mV across SW_SHORT, and the closed-loop preset carries
  // four times that onto the output, so the half-cycle ramp moves each decision by about 0.1 LSB.
  // An offset 0.1 LSB from a boundary then ends one code off, inside the offset_fullscale_source row.
  string      listed[$] = '{"full-scale source +0.1 V, offset -20.6 LSB"};

  // Run the clock at 1 MHz
  always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

  herd_trim_sar sar (
      .CLK    (clk),
      .RST_N  (rst_n),
      .COMP   (comp),
      .TRIM   (trim),
      .SHORT  (short_inputs),
      .FB_OPEN(fb_open),
      .STROBE (strobe),
      .DONE   (done)
  );

  // The comparator's own offset is set to zero so that every decision falls exactly at a
  // half-LSB boundary of the offset, from which the expected code follows.
  herd_model #(
      .COMPARATOR_OFFSET_V(0.0),
`include "herd_params_tt.vh"
  ) model (
      .vinp        (vinp),
      .vinn        (vinn),
      .offset_v    (offset_v),
      .trim        (trim),
      .short_inputs(short_inputs),
      .fb_open     (fb_open),
      .half        (short_inputs),
      .strobe      (strobe),
      .voutp       (voutp),
      .voutn       (voutn),
      .comp        (comp),
      .idd         (idd)
  );

  // Trim in LSB at the OTA input, X1P minus X1N, with the half-LSB cell dumped
  function automatic real trim_lsb(input int code);
    real total;
    total = -model.CENTRE_LSB;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      total += (code & (1 << bit_index)) ? 0.5 * bit_weight[bit_index] : -0.5 * bit_weight[bit_index];
    return total;
  endfunction

  // Offset left at the source by a held code
  function automatic real expected_residual(input real offset, input int code);
    return offset - model.LSB_V * trim_lsb(code) / feed;
  endfunction

  // Code that leaves the least offset, which saturates at either end of the range
  function automatic int expected_code(input real offset);
    int best;
    best = 0;
    for (int code = 1; code < 64; code++) begin
      if ($abs(expected_residual(offset, code)) < $abs(expected_residual(offset, best))) best = code;
    end
    return best;
  endfunction

  task automatic drive_source(input real differential);
    vinp = SOURCE_CM_V + differential / 2.0;
    vinn = SOURCE_CM_V - differential / 2.0;
  endtask

  task automatic miss(input string what);
    case_errors++;
    if (case_errors <= 8) $display("  %s: %s at %0.3f us", case_name, what, $realtime / 1000.0);
  endtask

  task automatic expect_outputs(input string phase, input logic [5:0] code, input logic short_level,
                                input logic fb_level, input logic done_level);
    if (trim !== code) miss($sformatf("%s: TRIM %b, expected %b", phase, trim, code));
    if (short_inputs !== short_level) miss($sformatf("%s: SHORT %b, expected %b", phase, short_inputs, short_level));
    if (fb_open !== fb_level) miss($sformatf("%s: FB_OPEN %b, expected %b", phase, fb_open, fb_level));
    if (done !== done_level) miss($sformatf("%s: DONE %b, expected %b", phase, done, done_level));
  endtask

  task automatic expect_strobe(input string phase, input logic level);
    if (strobe !== level) miss($sformatf("%s: STROBE %b, expected %b", phase, strobe, level));
  endtask

  task automatic expect_reset(input string phase);
    expect_outputs(phase, MID_CODE, 1'b0, 1'b0, 1'b0);
    expect_strobe(phase, 1'b0);
  endtask

  // Start a case with RST_N low
  task automatic start_case(input string name, input real offset, input real source);
    case_name = name;
    case_errors = 0;
    offset_v = offset;
    drive_source(source);
    rst_n = 1'b0;
    #1;
    expect_reset("reset asserted");
    repeat (3) @(posedge clk);
    #300;
    expect_reset("reset held");
  endtask

  // Follow the calibration table from the release of RST_N
  // The phases are checked a quarter cycle after each rising edge, STROBE also three quarters in.
  // A positive phase count stops the check after that many phases past the entry.
  task automatic follow_search(input int code, input int phases);
    logic [5:0] kept;
    logic [5:0] trial;
    int         count;

    repeat (SYNC_CYCLES) begin
      @(posedge clk);
      #250;
      expect_reset("synchroniser");
    end

    @(posedge clk);
    #250;
    expect_outputs("entry", MID_CODE, 1'b1, 1'b0, 1'b0);
    expect_strobe("entry", 1'b0);

    kept = '0;
    count = 0;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      trial = kept | (6'b1 << bit_index);

      @(posedge clk);
      #250;
      expect_outputs($sformatf("preset of bit %0d", bit_index), trial, 1'b1, 1'b0, 1'b0);
      expect_strobe($sformatf("preset of bit %0d", bit_index), 1'b0);
      #500;
      expect_strobe($sformatf("preset of bit %0d", bit_index), 1'b0);
      if (++count == phases) return;

      @(posedge clk);
      #250;
      expect_outputs($sformatf("integration of bit %0d", bit_index), trial, 1'b1, 1'b1, 1'b0);
      expect_strobe($sformatf("integration of bit %0d", bit_index), 1'b0);
      #500;
      expect_strobe($sformatf("integration of bit %0d", bit_index), 1'b1);
      if (++count == phases) return;

      kept = kept | (6'(code[bit_index]) << bit_index);
      @(posedge clk);
      #250;
      expect_outputs($sformatf("decision of bit %0d", bit_index), kept, 1'b1, 1'b0, 1'b0);
      if (++count == phases) return;
    end

    @(posedge clk);
    #250;
    expect_outputs("exit", code, 1'b0, 1'b0, 1'b1);
    repeat (3) begin
      @(posedge clk);
      #250;
      expect_outputs("hold", code, 1'b0, 1'b0, 1'b1);
      expect_strobe("hold", 1'b0);
    end
  endtask

  // Average the differential output over half a microsecond
  task automatic average_output(output real average);
    real sum;
    sum = 0.0;
    for (int sample = 0; sample < 50; sample++) begin
      #10;
      sum += voutp - voutn;
    end
    average = sum / 50.0;
  endtask

  // Read the trimmed offset, referred to the source by the gain measured from two levels
  task automatic check_residual(input real offset, input int code);
    real zero_level, high_level, low_level, gain, residual, expected;

    drive_source(0.0);
    #1500;
    average_output(zero_level);
    drive_source(FULL_SCALE_SOURCE_V);
    #1500;
    average_output(high_level);
    drive_source(-FULL_SCALE_SOURCE_V);
    #1500;
    average_output(low_level);
    drive_source(0.0);

    gain = (high_level - low_level) / (2.0 * FULL_SCALE_SOURCE_V);
    if (gain < 3.0 || gain > 5.0) begin
      miss($sformatf("gain %0.4f out of 3 to 5", gain));
      return;
    end
    residual = zero_level / gain;
    expected = expected_residual(offset, code);
    if (residual - expected > 0.05 * lsb_v || expected - residual > 0.05 * lsb_v)
      miss($sformatf("residual %0.4f LSB, expected %0.4f LSB", residual / lsb_v, expected / lsb_v));
    if (code > 0 && code < 63 && (residual > 0.5 * lsb_v || residual < -0.5 * lsb_v))
      miss($sformatf("residual %0.4f LSB lies beyond half an LSB", residual / lsb_v));
    $display("  %s: code %0d (expected %0d), residual %0.4f LSB (expected %0.4f LSB), gain %0.4f",
             case_name, trim, code, residual / lsb_v, expected / lsb_v, gain);
  endtask

  task automatic finish_case();
    bit is_listed;
    is_listed = 0;
    foreach (listed[index]) if (listed[index] == case_name) is_listed = 1;
    if (case_errors == 0 && !is_listed) begin
      $display("case %s: pass", case_name);
    end else if (case_errors == 0) begin
      $display("case %s: passes, but is listed as a miss", case_name);
      failures++;
    end else if (is_listed) begin
      $display("case %s: FAIL with %0d mismatches, listed miss", case_name, case_errors);
      listed_misses++;
    end else begin
      $display("case %s: FAIL with %0d mismatches", case_name, case_errors);
      failures++;
    end
  endtask

  // Release RST_N a quarter cycle after a rising edge
  task automatic release_reset();
    @(posedge clk);
    #250;
    rst_n = 1'b1;
  endtask

  // Run one whole search from reset for an offset given in LSB
  task automatic search_case(input string name, input real offset_lsb, input real source);
    real offset;
    int  code;

    offset = offset_lsb * lsb_v;
    code = expected_code(offset);
    start_case(name, offset, source);
    release_reset();
    follow_search(code, 0);
    check_residual(offset, code);
    finish_case();
  endtask

  // Assert RST_N part way through a search, then search again for another offset
  task automatic reset_case(input string name, input real first_lsb, input real second_lsb,
                            input int phases, input real assert_after_ns, input real release_before_ns);
    real first_offset, second_offset;
    int  code;

    first_offset = first_lsb * lsb_v;
    second_offset = second_lsb * lsb_v;
    start_case(name, first_offset, 0.0);
    release_reset();
    follow_search(expected_code(first_offset), phases);

    // Assert RST_N a given time after a rising edge
    @(posedge clk);
    #(assert_after_ns);
    rst_n = 1'b0;
    #0.5;
    expect_reset("reset asserted in the search");
    offset_v = second_offset;
    repeat (2) begin
      @(posedge clk);
      #1;
      expect_reset("reset held in the search");
    end

    // Release RST_N a given time before a rising edge
    @(posedge clk);
    #(CLOCK_PERIOD_NS - release_before_ns);
    rst_n = 1'b1;
    code = expected_code(second_offset);
    follow_search(code, 0);
    check_residual(second_offset, code);
    finish_case();
  endtask

  // Check the expected code itself on values worked out by hand
  task automatic check_expectation();
    case_name = "expected code";
    case_errors = 0;
    if (expected_code(0.0) != 32) miss("zero offset does not give 32");
    if (expected_code(0.49 * lsb_v) != 32) miss("+0.49 LSB does not give 32");
    if (expected_code(0.51 * lsb_v) != 33) miss("+0.51 LSB does not give 33");
    if (expected_code(-0.51 * lsb_v) != 31) miss("-0.51 LSB does not give 31");
    if (expected_code(-7.2 * lsb_v) != 25) miss("-7.2 LSB does not give 25");
    if (expected_code(31.4 * lsb_v) != 63) miss("+31.4 LSB does not give 63");
    if (expected_code(45.0 * lsb_v) != 63) miss("+45 LSB does not give 63");
    if (expected_code(-32.4 * lsb_v) != 0) miss("-32.4 LSB does not give 0");
    if (expected_code(-45.0 * lsb_v) != 0) miss("-45 LSB does not give 0");
    finish_case();
  endtask

  initial begin
    #1;
    // Refer the model's LSB to the source through its feedback network
    feed = model.RF_OHM / (model.RF_OHM + model.RIN_OHM + model.RSOURCE_OHM);
    lsb_v = model.LSB_V / feed;
    bit_weight = '{model.BIT0_LSB, model.BIT1_LSB, model.BIT2_LSB, model.BIT3_LSB, model.BIT4_LSB,
                   model.BIT5_LSB};
    $display("herd_trim_sar_tb: LSB %0.4f mV at the source, clock %0.1f MHz", lsb_v * 1e3,
             1e3 / CLOCK_PERIOD_NS);
    check_expectation();

    // Offsets across the trim range
    search_case("zero offset", 0.0, 0.0);
    search_case("offset +5.2 LSB", 5.2, 0.0);
    search_case("offset -5.2 LSB", -5.2, 0.0);
    search_case("offset +17.7 LSB", 17.7, 0.0);
    search_case("offset -17.7 LSB", -17.7, 0.0);
    search_case("offset +28.4 LSB", 28.4, 0.0);
    search_case("offset -28.4 LSB", -28.4, 0.0);

    // Both ends of the range
    search_case("top of range +31 LSB", 31.0, 0.0);
    search_case("bottom of range -32 LSB", -32.0, 0.0);

    // Just past a code boundary, where truncation would leave almost one LSB
    search_case("just past a boundary +0.53 LSB", 0.53, 0.0);
    search_case("just past a boundary -0.53 LSB", -0.53, 0.0);
    search_case("just past a boundary +12.53 LSB", 12.53, 0.0);
    search_case("just short of a boundary +12.47 LSB", 12.47, 0.0);

    // Beyond the range, where the code must saturate and never wrap
    search_case("beyond the top +31.7 LSB", 31.7, 0.0);
    search_case("beyond the top +45 LSB", 45.0, 0.0);
    search_case("beyond the bottom -32.7 LSB", -32.7, 0.0);
    search_case("beyond the bottom -45 LSB", -45.0, 0.0);

    // Full-scale source held at the pins through the search
    search_case("full-scale source +0.1 V, offset +7.3 LSB", 7.3, FULL_SCALE_SOURCE_V);
    search_case("full-scale source -0.1 V, offset +7.3 LSB", 7.3, -FULL_SCALE_SOURCE_V);
    search_case("full-scale source +0.1 V, offset -20.6 LSB", -20.6, FULL_SCALE_SOURCE_V);

    // Reset in the middle of a search and near a clock edge
    reset_case("reset in the integration of bit 3", 20.0, -9.4, 7, 400.0, 600.0);
    reset_case("reset in the decision of bit 0", -3.3, 14.6, 17, 400.0, 600.0);
    reset_case("reset 1 ns after an edge, release 1 ns before one", 20.0, -9.4, 5, 1.0, 1.0);
    reset_case("reset 1 ns before an edge, release 1 ns after one", -20.0, 9.4, 11, 999.0, 999.0);

    $display("listed_misses = %0d", listed_misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
