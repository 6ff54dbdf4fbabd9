// =============================================================================
// sequencer.sv : davret power-mode sequencer
// =============================================================================

module sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic sleep,
  output logic acc_en,
  output logic iso_n,
  output logic pre_en,
  output logic foot_on,
  output logic ready
);

  typedef enum logic [2:0] {
    ACTIVE  = 3'd0,
    DRAIN   = 3'd1,
    ISOLATE = 3'd2,
    GATE    = 3'd3,
    RETAIN  = 3'd4,
    WAKE    = 3'd5
  } state_t;

  state_t state, next;

  // next state
  always_comb begin
    next = state;
    case (state)
      ACTIVE:  if (sleep)  next = DRAIN;
      DRAIN:   if (sleep) next = ISOLATE; else next = ACTIVE;
      ISOLATE: if (sleep) next = GATE;    else next = ACTIVE;
      GATE:    if (sleep) next = RETAIN;  else next = WAKE;
      RETAIN:  if (!sleep) next = WAKE;
      WAKE:    next = ACTIVE;
      default: next = WAKE;
    endcase
  end

  // Mode outputs change on CLK fall, in the precharge phase, so a wordline
  // pulse is never cut short.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) state <= WAKE;
    else        state <= next;
  end

  // outputs
  always_comb begin
    acc_en  = (state == ACTIVE);
    iso_n   = (state == ACTIVE) || (state == DRAIN);
    pre_en  = (state != GATE) && (state != RETAIN);
    foot_on = (state != RETAIN);
    ready   = (state == ACTIVE);
  end

endmodule
