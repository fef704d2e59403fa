// Tuning search reset test
`timescale 1ns / 1ps

module tune_sar_reset;

  localparam real Period = 1000.0 / 24.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic [3:0] trial, code;
  logic       dis, integrate, latch, done;

  int unknown_outputs = 0;
  int checks = 0;
  int seed = 7;

  tune_sar dut (.*);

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
    $display("reset released");
    clk = 1'b0;
    #(Period / 4.0);
    rst_n = 1'b1;
    for (int i = 0; i < 400; i++) begin
      #(Period / 2.0) clk = 1'b1;
      start = ($random(seed) % 16) == 0;
      cmp   = $random(seed);
      #(Period / 2.0) clk = 1'b0;
      check_outputs("after reset");
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
