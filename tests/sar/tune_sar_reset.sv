// Tuning search reset test
`timescale 1ns / 1ps

module tune_sar_reset;

  // Half a period in whole picoseconds, so that offsets from an edge land exactly
  localparam real HalfPeriod = 20.833;
  localparam real Period = 2.0 * HalfPeriod;

  // Setup and hold window of the reset synchronizer's first stage, in ns
  // Wider than the kit flop's recovery and removal at the slow corner. Inside
  // it the test lets the first stage settle either way and tries both.
  localparam real SampleWindow = 1.0;
  localparam int  RunPeriods = 40;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic [3:0] trial, code;
  logic       dis, integrate, latch, done;

  bit clock_on = 1'b0;
  int unknown_outputs = 0;
  int checks = 0;
  int releases = 0;
  int seed = 7;

  tune_sar dut (.*);

  // Free-running clock for the release steps
  always begin
    #(HalfPeriod);
    if (clock_on) clk = ~clk;
  end

  // Count unknown output bits
  task automatic check_outputs(input string when);
    logic [11:0] outputs;
    outputs = {trial, code, dis, integrate, latch, done};
    checks++;
    for (int i = 0; i < 12; i++) begin
      if ($isunknown(outputs[i])) begin
        unknown_outputs++;
        $display("%s  output bit %0d unknown at %0t", when, i, $time);
      end
    end
  endtask

  // Release reset at offset ns from a rising edge
  // resolve is the value that a metastable first stage settles to, or -1
  // where the release is outside the sample window.
  task automatic release_case(input real offset, input int resolve);
    real edge_time;
    releases++;

    // Assert reset between edges, with the inputs moving
    @(negedge clk);
    #(HalfPeriod / 3.0);
    rst_n = 1'b0;
    for (int i = 0; i < 4; i++) begin
      @(clk);
      start = $random(seed);
      cmp   = $random(seed);
      #1 check_outputs("during reset");
    end

    // Release it near the next rising edge
    @(negedge clk);
    edge_time = $realtime + HalfPeriod;
    fork
      begin
        #(HalfPeriod + offset);
        rst_n = 1'b1;
      end
    join_none

    // Settle a metastable first stage either way
    if (resolve >= 0) begin
      #(HalfPeriod + 0.001);
      if (resolve == 1) force dut.reset_first_n = 1'b1;
      else              force dut.reset_first_n = 1'b0;
      #(HalfPeriod / 2.0);
      release dut.reset_first_n;
    end

    // Run random searches and check after every edge
    for (int i = 0; i < RunPeriods; i++) begin
      @(posedge clk);
      start = ($random(seed) % 8) == 0;
      cmp   = $random(seed);
      #1 check_outputs("after reset");
      @(negedge clk);
      #1 check_outputs("after reset");
    end
    $display("release %0d  %6.3f ns from an edge  settles %2d  unknown outputs so far %0d",
             releases, offset, resolve, unknown_outputs);
  endtask

  initial begin
    // Drive random inputs with no reset
    $display("random inputs before reset");
    for (int i = 0; i < 200; i++) begin
      clk   = $random(seed);
      start = $random(seed);
      cmp   = $random(seed);
      #(Period / 3.0);
    end

    // Apply reset while the inputs keep moving
    $display("reset asserted");
    rst_n = 1'b0;
    for (int i = 0; i < 20; i++) begin
      clk   = $random(seed);
      start = $random(seed);
      cmp   = $random(seed);
      #(Period / 3.0);
      check_outputs("during reset");
    end

    // Release reset and run random searches
    $display("reset released in mid period");
    clk = 1'b0;
    #(Period / 4.0);
    rst_n = 1'b1;
    for (int i = 0; i < 100; i++) begin
      #(Period / 2.0) clk = 1'b1;
      start = ($random(seed) % 16) == 0;
      cmp   = $random(seed);
      #(Period / 2.0) clk = 1'b0;
      check_outputs("after reset");
    end

    // Step the release across a rising edge
    $display("reset released across an edge in 0.25 ns steps");
    clock_on = 1'b1;
    for (int step = -6; step <= 6; step++) begin
      real offset;
      offset = step * 0.25;
      if (offset >= -SampleWindow && offset <= SampleWindow) begin
        release_case(offset, 0);
        release_case(offset, 1);
      end else begin
        release_case(offset, -1);
      end
    end

    $display("releases = %0d", releases);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
