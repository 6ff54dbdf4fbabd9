// =============================================================================
// sequencer_cosim.sv : sequencer with vector ports for d_cosim
// =============================================================================

`timescale 1ps/1ps

module sequencer_cosim (
  input  logic [2:0] in,   // {sleep, rst_n, clk}
  output logic [4:0] out   // {ready, foot_on, pre_en, iso_n, acc_en}
);

  sequencer core (
    .clk     (in[0]),
    .rst_n   (in[1]),
    .sleep   (in[2]),
    .acc_en  (out[0]),
    .iso_n   (out[1]),
    .pre_en  (out[2]),
    .foot_on (out[3]),
    .ready   (out[4])
  );

endmodule
