// Routed tuning search for power
`timescale 1ns / 1ps

module power_bench;

  `include "loop_model.svh"

  // Code the loop model asks for, the tuner's code at tt
  localparam real IdealCode = 7.4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic [3:0] trial, code;
  logic       dis, integrate, latch, done;

  tune_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cmp(cmp),
      .trial(trial),
      .code(code),
      .dis(dis),
      .integrate(integrate),
      .latch(latch),
      .done(done)
  );

  always #(HalfPeriod) clk = ~clk;

  // Compare the replica against the threshold at each latch
  always @(posedge latch) begin
    real replica_cap, target_cap;
    replica_cap = FixedCap - UnitCap / 2.0 + trial * UnitCap;
    target_cap  = FixedCap + IdealCode * UnitCap;
    cmp <= (window_voltage(replica_cap) > window_voltage(target_cap));
  end

  // Record one stretch into a VCD file
  // +record=search records from start to done, +record=idle as many periods
  // after done, with only the clock running.
  initial begin
    string vcd_file, record;
    real   begin_time, end_time;
    int    periods;
    if (!$value$plusargs("vcd=%s", vcd_file)) $fatal(1, "give +vcd=FILE");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "give +record=search or idle");
    if (record != "search" && record != "idle") $fatal(1, "unknown +record=%s", record);

    // Reset and wait for its release
    #(3.3 * Period);
    rst_n = 1'b1;
    #(4.1 * Period);

    // Start a search
    $display("starting a search, recording the %s stretch in %s", record, vcd_file);
    if (record == "search") begin
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
    end
    begin_time = $realtime;
    start = 1'b1;
    #(3.0 * Period);
    start = 1'b0;

    // Wait for done, with a time-out
    fork
      wait (done === 1'b1);
      #(70.0 * Period);
    join_any
    disable fork;
    // Let the other outputs settle through their buffers
    #1;
    if (done !== 1'b1) $fatal(1, "done did not rise within 70 periods of start");
    end_time = $realtime;
    periods = $rtoi((end_time - begin_time) / Period + 0.5);
    $display("search took %0d periods, code %0d", periods, code);
    if (code !== 4'd7) $fatal(1, "the search returned code %0d, not 7", code);

    // Record as long an idle stretch
    if (record == "idle") begin
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
      #(periods * Period);
      if (done !== 1'b1 || code !== 4'd7) $fatal(1, "the code moved while idle");
    end
    $dumpflush;
    $display("recorded %0d periods", periods);
    $finish;
  end

endmodule
