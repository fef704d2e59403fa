// Tuning search register
`timescale 1ns / 1ps

module tune_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [3:0] trial,
    output logic [3:0] code,
    output logic       dis,
    output logic       integrate,
    output logic       latch,
    output logic       done
);

  // Phases of one bit, in reference periods
  localparam logic [3:0] FirstIntegrate = 4'd2;
  localparam logic [3:0] LastIntegrate  = 4'd9;
  localparam logic [3:0] Compare        = 4'd10;
  localparam logic [3:0] Update         = 4'd11;

  logic       reset_first_n, reset_synced_n;
  logic       start_first, start_synced, start_previous;
  logic       running, next_running;
  logic [3:0] phase, next_phase;
  logic [1:0] bit_index, next_bit_index;
  logic       decision;
  logic [3:0] result;

  // Release reset on the clock
  // rst_n clears both stages at once, and its release reaches the search
  // two edges later, so no register leaves reset near a clock edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_first_n  <= 1'b0;
      reset_synced_n <= 1'b0;
    end else begin
      reset_first_n  <= 1'b1;
      reset_synced_n <= reset_first_n;
    end
  end

  // Synchronize start
  // Only start_first samples the asynchronous start. If it goes metastable,
  // it has a whole period to settle before start_synced takes it.
  always_ff @(posedge clk or negedge reset_synced_n) begin
    if (!reset_synced_n) begin
      start_first    <= 1'b0;
      start_synced   <= 1'b0;
      start_previous <= 1'b0;
    end else begin
      start_first    <= start;
      start_synced   <= start_first;
      start_previous <= start_synced;
    end
  end

  // Take the edge after the synchronizer
  wire start_edge = start_synced & ~start_previous;
  wire last_bit   = (bit_index == 2'd0);

  // Step the sequence
  always_comb begin
    next_running   = running;
    next_phase     = phase;
    next_bit_index = bit_index;
    if (!running) begin
      next_running   = start_edge;
      next_phase     = 4'd0;
      next_bit_index = 2'd3;
    end else if (phase == Update) begin
      next_running   = !last_bit;
      next_phase     = 4'd0;
      next_bit_index = bit_index - 2'd1;
    end else begin
      next_phase = phase + 4'd1;
    end
  end

  // Register the sequence
  always_ff @(posedge clk or negedge reset_synced_n) begin
    if (!reset_synced_n) begin
      running   <= 1'b0;
      phase     <= 4'd0;
      bit_index <= 2'd3;
    end else begin
      running   <= next_running;
      phase     <= next_phase;
      bit_index <= next_bit_index;
    end
  end

  // Register the comparator's decision
  // The latch fires half a period before this edge. A slow decision near a
  // code boundary settles here for a whole period, and result and trial
  // then read one value.
  always_ff @(posedge clk or negedge reset_synced_n) begin
    if (!reset_synced_n)                  decision <= 1'b0;
    else if (running && phase == Compare) decision <= cmp;
  end

  // Decide one bit after each comparison
  always_ff @(posedge clk or negedge reset_synced_n) begin
    if (!reset_synced_n) begin
      result <= 4'd0;
      trial  <= 4'd0;
    end else if (!running && start_edge) begin
      result <= 4'd0;
      trial  <= 4'b1000;
    end else if (running && phase == Update) begin
      // Keep the bit while the replica's RC is below target
      result[bit_index] <= decision;
      trial[bit_index]  <= decision;
      if (!last_bit) trial[bit_index-2'd1] <= 1'b1;
    end
  end

  // Hold the code and flag the end
  // The last bit joins the code in the same edge that stores it in result.
  always_ff @(posedge clk or negedge reset_synced_n) begin
    if (!reset_synced_n) begin
      code <= 4'd0;
      done <= 1'b0;
    end else if (!running && start_edge) begin
      done <= 1'b0;
    end else if (running && phase == Update && last_bit) begin
      code <= {result[3:1], decision};
      done <= 1'b1;
    end
  end

  // Drive the replica switches
  always_ff @(posedge clk or negedge reset_synced_n) begin
    if (!reset_synced_n) begin
      dis       <= 1'b1;
      integrate <= 1'b0;
    end else begin
      dis       <= !next_running || next_phase < FirstIntegrate;
      integrate <= next_running && next_phase >= FirstIntegrate && next_phase <= LastIntegrate;
    end
  end

  // Clock the comparator half a period late
  // Integrate falls at the start of the compare period, so the comparator
  // sees a settled replica node and its preamplifier lag drops out.
  always_ff @(negedge clk or negedge reset_synced_n) begin
    if (!reset_synced_n) latch <= 1'b0;
    else                 latch <= running && phase == Compare;
  end

endmodule
