// Tuning search against a loop model
`timescale 1ns / 1ps

module tune_sar_bench;

  // Loop model constants
  localparam real Period      = 1000.0 / 24.0;
  localparam real Reference   = 0.80;
  localparam real Resistance  = 48.0e3;
  localparam real FixedCap    = 5.475e-12;
  localparam real UnitCap     = 230.8e-15;
  localparam real Window      = 8.0 * Period * 1.0e-9;
  localparam int  SearchCycles = 48;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic [3:0] trial, code;
  logic       dis, integrate, latch, done;

  real ideal_code;
  int  failures = 0;
  int  cases = 0;

  tune_sar dut (.*);

  always #(Period / 2.0) clk = ~clk;

  // Replica voltage at the end of the window
  function automatic real window_voltage(input real capacitance);
    return Reference * (1.0 - $exp(-Window / (Resistance * capacitance)));
  endfunction

  // Compare the replica against the threshold at each latch
  always @(posedge latch) begin
    real replica_cap, target_cap;
    replica_cap = FixedCap - UnitCap / 2.0 + trial * UnitCap;
    target_cap  = FixedCap + ideal_code * UnitCap;
    cmp <= (window_voltage(replica_cap) > window_voltage(target_cap));
  end

  // Run one search and check it
  task automatic run_case(input real x);
    int expected, cycles;
    bit early_fault;
    expected = (x < 0.0) ? 0 : (x > 15.0) ? 15 : $rtoi(x + 0.5);
    ideal_code = x;
    cases++;

    // Reset and check the idle outputs
    rst_n = 1'b0;
    #(3.3 * Period);
    rst_n = 1'b1;
    #(2.1 * Period);
    early_fault = (code !== 4'd0) || (done !== 1'b0);

    // Start between clock edges
    start = 1'b1;
    @(posedge clk);
    #(Period / 4.0);
    start = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < 60) begin
      @(posedge clk);
      #1;
      if (done !== 1'b1 && code !== 4'd0) early_fault = 1'b1;
      cycles++;
    end

    if (done === 1'b1 && code === expected[3:0] && !early_fault && cycles == SearchCycles) begin
      $display("case %0d  ideal %5.1f  code %0d  cycles %0d  pass", cases, x, code, cycles);
    end else begin
      failures++;
      $display("case %0d  ideal %5.1f  code %0d  expected %0d  cycles %0d  done %b  early %b  FAIL",
               cases, x, code, expected, cycles, done, early_fault);
    end
  endtask

  initial begin
    ideal_code = 0.0;
    for (int k = 0; k < 16; k++) begin
      run_case(k - 0.4);
      run_case(k + 0.4);
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
