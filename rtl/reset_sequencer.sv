// The reset sequencer holds the channel's analog reset RST while EN or BIASOK
// is low and releases it in step with the chopper clock. EN & BIASOK passes a
// two-stage synchroniser, and PERIODS rising edges of CLK later RST falls at
// the next falling edge, where the clock generator's break-before-make gap
// begins, so the first phase after reset is a whole one. Every register
// clears at once when EN & BIASOK falls, and zero means reset in every
// register, because d_cosim starts them all at zero and sees no edge at time 0.
module reset_sequencer (
    input  logic CLK,
    input  logic EN,
    input  logic BIASOK,
    output logic RST
);

  localparam int SYNC_STAGES = 2;
  localparam int PERIODS = 1;
  localparam int STAGES = SYNC_STAGES + PERIODS;

  logic enabled;
  assign enabled = EN && BIASOK;

  // synchroniser and period count
  logic [STAGES-1:0] stages;
  logic done;

  always_ff @(posedge CLK or negedge enabled)
    if (!enabled) stages <= '0;
    else stages <= {stages[STAGES-2:0], 1'b1};

  assign done = stages[STAGES-1];

  // release at the falling edge
  // RST is one register through one inverter, so it cannot glitch.
  logic running;

  always_ff @(negedge CLK or negedge enabled)
    if (!enabled) running <= 1'b0;
    else running <= done;

  assign RST = !running;

endmodule
