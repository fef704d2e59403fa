// Tuning search register for co-simulation
`timescale 1ns / 1ps

// ngspice's d_cosim maps one input and one output vector, most significant bit first
module tune_sar_cosim (
    input  logic [3:0] inputs,
    output logic [11:0] outputs
);

  logic [3:0] trial;
  logic [3:0] code;
  logic       dis, integrate, latch, done;

  tune_sar search (
      .clk(inputs[3]),
      .rst_n(inputs[2]),
      .start(inputs[1]),
      .cmp(inputs[0]),
      .trial(trial),
      .code(code),
      .dis(dis),
      .integrate(integrate),
      .latch(latch),
      .done(done)
  );

  assign outputs = {trial, code, dis, integrate, latch, done};

endmodule
