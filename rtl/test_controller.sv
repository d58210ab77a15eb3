// The test-mode controller receives 8-bit command frames on TDI and drives the
// injection switches INJP and INJN in antiphase with CLK, so that Ctest injects
// a chopped charge of either sign, or a square wave of both signs (step).
// Frames occupy fixed slots of eight CLK periods counted from the release of
// reset, and TDO tells whether the last frame was accepted.
// Polarity changes only at a rising CLK edge, while each output is the XOR of a
// rising-edge and a falling-edge register, so it toggles at both edges without
// glitches.
module test_controller (
    input  logic CLK,
    input  logic TEN,
    input  logic TDI,
    output logic TDO,
    output logic INJP,
    output logic INJN
);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] MINUS = 2'd2;
  localparam logic [1:0] STEP = 2'd3;

  // reset release in step with CLK
  logic ten_meta, running;

  always_ff @(posedge CLK or negedge TEN)
    if (!TEN) {running, ten_meta} <= 2'b00;
    else {running, ten_meta} <= {ten_meta, 1'b1};

  // frame slots
  logic [2:0] bit_index;
  logic [6:0] received;
  logic [7:0] frame;
  logic [1:0] opcode;
  logic [3:0] argument;
  logic frame_end, frame_blank, frame_good;

  assign frame = {received, TDI};
  assign opcode = frame[6:5];
  assign argument = frame[4:1];
  assign frame_end = bit_index == 3'd7;
  assign frame_blank = frame == 8'd0;
  assign frame_good = frame[7] && !(^frame);

  always_ff @(posedge CLK or negedge running)
    if (!running) begin
      bit_index <= '0;
      received  <= '0;
    end else begin
      bit_index <= bit_index + 3'd1;
      received  <= frame[6:0];
    end

  // command and polarity
  logic [1:0] mode, mode_next;
  logic [3:0] step_size, step_size_next;
  logic [14:0] periods, periods_next;
  logic negative, negative_next;
  logic accept;
  logic [14:0] step_mask;

  assign accept = frame_end && frame_good;
  assign step_mask = ~(15'h7fff << step_size);

  always_comb begin
    mode_next = mode;
    step_size_next = step_size;
    negative_next = negative;
    periods_next = '0;
    if (accept) begin
      mode_next = opcode;
      step_size_next = argument;
      negative_next = opcode == MINUS;
    end else if (mode == STEP) begin
      periods_next = periods + 15'd1;
      if ((periods & step_mask) == step_mask) negative_next = !negative;
    end
  end

  always_ff @(posedge CLK or negedge running)
    if (!running) begin
      mode <= IDLE;
      step_size <= '0;
      periods <= '0;
      negative <= 1'b0;
      TDO <= 1'b0;
    end else begin
      mode <= mode_next;
      step_size <= step_size_next;
      periods <= periods_next;
      negative <= negative_next;
      if (frame_end && !frame_blank) TDO <= frame_good;
    end

  // injection outputs, one register on each edge
  logic injp_rise, injn_rise, injp_fall, injn_fall;
  logic injp_high, injn_high, injp_low, injn_low;

  assign injp_high = mode_next != IDLE && !negative_next;
  assign injn_high = mode_next != IDLE && negative_next;
  assign injp_low = mode != IDLE && negative;
  assign injn_low = mode != IDLE && !negative;

  always_ff @(posedge CLK or negedge running)
    if (!running) {injp_rise, injn_rise} <= 2'b00;
    else {injp_rise, injn_rise} <= {injp_high ^ injp_fall, injn_high ^ injn_fall};

  always_ff @(negedge CLK or negedge running)
    if (!running) {injp_fall, injn_fall} <= 2'b00;
    else {injp_fall, injn_fall} <= {injp_low ^ injp_rise, injn_low ^ injn_rise};

  assign INJP = injp_rise ^ injp_fall;
  assign INJN = injn_rise ^ injn_fall;

endmodule
