// Tuning search against a loop model
`timescale 1ns / 1ps

module tune_sar_bench;

  `include "loop_model.svh"

  // Search length in clock edges, counted from the first edge that may take start
  // Two edges pass start through the synchronizer, one takes its edge, and the
  // four bits take 48. A start that the first stage misses adds one edge.
  localparam int SearchEdges = 51;
  localparam int TimeoutEdges = 60;

  // Setup and hold window of the synchronizer's first stage, in ns
  // Wider than the kit flop's setup and hold at the slow corner. Inside it the
  // bench lets the first stage settle either way and tries both.
  localparam real SampleWindow = 1.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic [3:0] trial, code;
  logic       dis, integrate, latch, done;

  real ideal_code;
  int  failures = 0;
  int  cases = 0;
  int  edge_count = 0;

  tune_sar dut (.*);

  always #(HalfPeriod) clk = ~clk;

  // Number every rising edge
  always @(posedge clk) edge_count++;

  // Compare the replica against the threshold at each latch
  always @(posedge latch) begin
    real replica_cap, target_cap;
    replica_cap = FixedCap - UnitCap / 2.0 + trial * UnitCap;
    target_cap  = FixedCap + ideal_code * UnitCap;
    cmp <= (window_voltage(replica_cap) > window_voltage(target_cap));
  end

  // Reset the search and check the idle outputs
  task automatic reset_search(output bit idle_fault);
    rst_n = 1'b0;
    #(3.3 * Period);
    rst_n = 1'b1;
    #(3.1 * Period);
    idle_fault = (code !== 4'd0) || (done !== 1'b0) || (trial !== 4'd0);
  endtask

  // Run one search with start at offset ns from a clock edge
  // resolve is the value that a metastable first stage settles to, or -1
  // where start is outside the sample window.
  task automatic run_case(input real x, input real offset, input int resolve);
    int  expected, first_edge, done_edge, edges, expected_edges;
    bit  early_fault;
    real edge_time;
    expected = (x < 0.0) ? 0 : (x > 15.0) ? 15 : $rtoi(x + 0.5);
    ideal_code = x;
    cases++;

    reset_search(early_fault);

    // Find the edge that start is placed around
    // Count from a falling edge, where no rising edge races the count.
    @(negedge clk);
    first_edge = edge_count + 2;
    edge_time  = $realtime + 1.5 * Period;

    // Raise start and hold it for three periods
    fork
      begin
        #(1.5 * Period + offset);
        start = 1'b1;
        #(3.0 * Period);
        start = 1'b0;
      end
    join_none

    // Settle a metastable first stage either way
    if (resolve >= 0) begin
      #(edge_time - $realtime + 0.001);
      if (resolve == 1) force dut.start_first = 1'b1;
      else              force dut.start_first = 1'b0;
      #(Period / 2.0);
      release dut.start_first;
    end

    // Wait for done, with the time-out
    done_edge = -1;
    while (done_edge < 0 && edge_count < first_edge + TimeoutEdges) begin
      @(posedge clk);
      #1;
      if (done === 1'b1) done_edge = edge_count;
      else if (code !== 4'd0 || $isunknown(done)) early_fault = 1'b1;
    end
    edges = (done_edge < 0) ? -1 : done_edge - first_edge + 1;

    // Expect one more edge where the first stage missed start
    if (resolve >= 0)        expected_edges = SearchEdges + (resolve == 0);
    else if (offset < 0.0)   expected_edges = SearchEdges;
    else                     expected_edges = SearchEdges + 1;

    if (done === 1'b1 && code === expected[3:0] && !early_fault && edges == expected_edges) begin
      $display("case %0d  ideal %5.1f  start %7.3f ns from edge  settles %2d  code %0d  edges %0d  pass",
               cases, x, offset, resolve, code, edges);
    end else begin
      failures++;
      $display("case %0d  ideal %5.1f  start %7.3f ns from edge  settles %2d  code %0d  expected %0d  edges %0d of %0d  done %b  early %b  FAIL",
               cases, x, offset, resolve, code, expected, edges, expected_edges, done, early_fault);
    end
    wait (start === 1'b0);
  endtask

  // Run one start offset, both ways inside the sample window
  task automatic run_offset(input real x, input real offset);
    if (offset >= -SampleWindow && offset <= SampleWindow) begin
      run_case(x, offset, 0);
      run_case(x, offset, 1);
    end else begin
      run_case(x, offset, -1);
    end
  endtask

  initial begin
    ideal_code = 0.0;

    // Every code, start in mid period
    $display("every code, start half a period before an edge");
    for (int k = 0; k < 16; k++) begin
      run_case(k - 0.4, -Period / 2.0, -1);
      run_case(k + 0.4, -Period / 2.0, -1);
    end

    // Step start across a whole period
    $display("start stepped across one period");
    for (int step = -8; step <= 8; step++) begin
      run_offset((step + 8) % 16 + 0.3, step * Period / 16.0);
    end

    // Step start finely across the edge
    $display("start stepped across the edge in 0.1 ns steps");
    for (int step = -15; step <= 15; step++) begin
      run_offset((step + 15) % 16 - 0.3, step * 0.1);
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
