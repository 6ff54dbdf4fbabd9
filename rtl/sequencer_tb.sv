// =============================================================================
// sequencer_tb.sv : self-checking and reset testbench of the sequencer
// =============================================================================

`timescale 1ns/1ps

module sequencer_tb;

  localparam int CYCLES = 4000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic sleep = 1'b0;
  logic acc_en, iso_n, pre_en, foot_on, ready;

  int failures = 0;
  int unknown_outputs = 0;
  int seed = 7;

  sequencer dut (.*);

  always #5 clk = ~clk;

  // Reference model of the state table, kept apart from the RTL's encoding
  typedef enum int {M_ACTIVE, M_DRAIN, M_ISOLATE, M_GATE, M_RETAIN, M_WAKE} mode_t;
  mode_t mode = M_WAKE;

  function automatic logic [4:0] expected(mode_t m);
    // {ready, foot_on, pre_en, iso_n, acc_en}
    case (m)
      M_ACTIVE:  return 5'b11111;
      M_DRAIN:   return 5'b01110;
      M_ISOLATE: return 5'b01100;
      M_GATE:    return 5'b01000;
      M_RETAIN:  return 5'b00000;
      default:   return 5'b01100;
    endcase
  endfunction

  function automatic mode_t step(mode_t m, logic s);
    if (m == M_WAKE) return M_ACTIVE;
    if (m == M_RETAIN || m == M_GATE) begin
      if (s) return M_RETAIN;
      return M_WAKE;
    end
    if (!s) return M_ACTIVE;
    if (m == M_ACTIVE) return M_DRAIN;
    if (m == M_DRAIN) return M_ISOLATE;
    return M_GATE;
  endfunction

  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) mode <= M_WAKE;
    else        mode <= step(mode, sleep);
  end

  task automatic compare(string where);
    logic [4:0] seen;
    seen = {ready, foot_on, pre_en, iso_n, acc_en};
    if ($isunknown(seen)) begin
      unknown_outputs++;
      $display("unknown output at %0t ns (%s): %b", $time, where, seen);
    end else if (seen !== expected(mode)) begin
      failures++;
      $display("mismatch at %0t ns (%s): got %b, expected %b", $time, where, seen, expected(mode));
    end
  endtask

  // Inputs change mid-way through CLK high, outputs are compared mid-way
  // through CLK low, well clear of the falling edge.
  // Power-on reset: outputs are unknown only until RST_N first falls.
  initial begin
    #0.5 rst_n = 1'b0;
    #0.5 compare("reset asserted");
    #20 rst_n = 1'b1;

    // directed: long sleep, one-cycle pulse, pulse into GATE
    repeat (2) @(posedge clk);
    sleep = 1'b1; repeat (6) @(posedge clk);
    sleep = 1'b0; repeat (3) @(posedge clk);
    sleep = 1'b1; @(posedge clk);
    sleep = 1'b0; repeat (3) @(posedge clk);
    sleep = 1'b1; repeat (3) @(posedge clk);
    sleep = 1'b0; repeat (3) @(posedge clk);

    // random sleep requests, with asynchronous resets mixed in
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      #2 sleep = ($urandom(seed) % 4) == 0 ? ~sleep : sleep;
      seed++;
      if (($urandom(seed) % 97) == 0) begin
        #1 rst_n = 1'b0;
        #1 compare("reset asserted");
        #1 rst_n = 1'b1;
      end
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  always @(negedge clk) begin
    #2.5 compare("cycle");
  end

endmodule
