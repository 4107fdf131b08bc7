// HERD trim search reset test
`timescale 1ns/1ps

module herd_trim_sar_reset_tb;

  localparam int SEED = 20261;

  // RST_N starts unknown, like every flop of the search
  logic       rst_n;
  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       comp = 1'b0;
  logic [5:0] trim;
  logic       short_inputs;
  logic       fb_open;
  logic       strobe;
  logic       done;

  logic       armed = 1'b0;
  int         unknowns = 0;
  int         seed = SEED;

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

  // Run the 1 MHz clock while it is enabled
  always begin
    #500;
    if (clock_on) clk = ~clk;
  end

  // Drive the comparator with known pseudo-random levels
  always begin
    #137;
    comp = $random(seed) & 1;
  end

  function automatic int unknown_bits();
    logic [9:0] outputs;
    int         count;
    outputs = {trim, short_inputs, fb_open, strobe, done};
    count = 0;
    foreach (outputs[index]) if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
    return count;
  endfunction

  // Sample every output bit every 10 ns once RST_N has first been asserted
  // The samples sit 3 ns off the clock grid, so that they never race an edge.
  initial begin
    #3;
    forever begin
      #10;
      if (armed) unknowns += unknown_bits();
    end
  end

  task automatic report(input string event_name);
    int count;
    #0.1;
    count = unknown_bits();
    unknowns += count;
    $display("%s at %0.4f us (clock %s): %0d unknown output bits, TRIM %b SHORT %b FB_OPEN %b STROBE %b DONE %b",
             event_name, $realtime / 1000.0, clock_on ? "running" : "stopped", count, trim, short_inputs,
             fb_open, strobe, done);
  endtask

  task automatic assert_reset(input string where);
    rst_n = 1'b0;
    armed = 1'b1;
    report({"reset asserted ", where});
  endtask

  task automatic release_reset(input string where);
    rst_n = 1'b1;
    report({"reset released ", where});
  endtask

  initial begin
    int wait_ns;
    int pulse_ns;

    // Assert and release with the clock stopped
    #213.7;
    assert_reset("before the clock starts");
    #1086.3;
    release_reset("before the clock starts");
    #300;
    report("still released");

    // Start the clock and stop a search part way
    #500.0;
    clock_on = 1'b1;
    #9477.0;
    assert_reset("in a search");
    #1714.0;
    release_reset("in a search");

    // Let the search finish, then reset on a rising edge and release on another
    #30000.0;
    report("search finished");
    @(posedge clk);
    assert_reset("on a rising edge");
    repeat (3) @(posedge clk);
    release_reset("on a rising edge");

    // Assert and release on falling edges, where STROBE is clocked
    #12000.0;
    @(negedge clk);
    assert_reset("on a falling edge");
    repeat (2) @(negedge clk);
    release_reset("on a falling edge");

    // Stop the clock high in a search, then reset while it is stopped
    #7300.0;
    @(posedge clk);
    #100.0;
    clock_on = 1'b0;
    #2000.0;
    assert_reset("with the clock stopped high");
    #800.0;
    release_reset("with the clock stopped high");
    #1200.0;
    clock_on = 1'b1;

    // Assert at seeded times, some as short pulses
    for (int index = 0; index < 12; index++) begin
      wait_ns = 200 + ($random(seed) & 16'h3fff);
      pulse_ns = (index % 3 == 0) ? 2 + ($random(seed) & 7) : 300 + ($random(seed) & 12'hfff);
      #(wait_ns);
      assert_reset($sformatf("at a seeded time (%0d)", index));
      #(pulse_ns);
      release_reset($sformatf("at a seeded time (%0d)", index));
    end

    // Let the last search run to its end
    #25000.0;
    report("end of the test");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
