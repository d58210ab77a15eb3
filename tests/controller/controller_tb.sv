// Self-checking testbench of channel_logic, with its own reference models
`timescale 1ns / 1ns

module controller_tb;

  localparam int HALF = 10000;  // 50 kHz
  localparam int PERIOD = 2 * HALF;
  localparam int SEED = 20260;
  localparam int SEQUENCER_SEED = 4711;

  logic CLK = 1'b0, TEN = 1'b0, TDI = 1'b0, EN = 1'bx, BIASOK = 1'bx;
  wire TDO, INJP, INJN, RST;

  channel_logic dut (.CLK, .EN, .BIASOK, .TEN, .TDI, .TDO, .INJP, .INJN, .RST);

  always #HALF CLK = !CLK;

  int failures = 0, checks = 0, seed = SEED, sequencer_seed = SEQUENCER_SEED;

  task automatic expect_equal(input string what, input logic got, input logic wanted);
    checks++;
    if (got !== wanted) begin
      failures++;
      if (failures <= 20) $display("fail at %0t ns: %s is %b, model says %b", $time, what, got, wanted);
    end
  endtask

  // reference model
  // It reads TDI and TEN at each rising edge as the tester sees them and knows
  // nothing of the RTL's registers. Step polarity follows from the periods since
  // the frame was accepted: bit k of that count gives the sign.
  int model_edges = 0;  // rising edges since TEN rose
  logic [7:0] model_shift = '0;
  logic [1:0] model_mode = 2'd0;
  int model_size = 0, model_start = 0;
  logic model_tdo = 1'b0, model_negative = 1'b0;
  int model_accepted = 0, model_rejected = 0;

  function automatic logic model_active();
    return model_mode != 2'd0;
  endfunction

  always @(negedge TEN) begin
    model_edges = 0;
    model_shift = '0;
    model_mode = 2'd0;
    model_tdo = 1'b0;
    model_negative = 1'b0;
  end

  always @(posedge CLK)
    if (TEN) begin
      model_edges++;
      if (model_edges >= 3) begin
        model_shift = {model_shift[6:0], TDI};
        if ((model_edges - 3) % 8 == 7 && model_shift != 8'd0) begin
          if (model_shift[7] && $countones(model_shift) % 2 == 0) begin
            model_mode = model_shift[6:5];
            model_size = model_shift[4:1];
            model_start = model_edges;
            model_tdo = 1'b1;
            model_accepted++;
          end else begin
            model_tdo = 1'b0;
            model_rejected++;
          end
        end
      end
      case (model_mode)
        2'd1: model_negative = 1'b0;
        2'd2: model_negative = 1'b1;
        2'd3: model_negative = ((model_edges - model_start) >> model_size) % 2 == 1;
        default: model_negative = 1'b0;
      endcase
    end

  // reference model of the reset sequencer
  // RST is set while EN or BIASOK is low, and falls at the falling edge 2.5
  // periods after the first rising edge that sees both high.
  localparam int RELEASE = 5 * HALF;
  logic model_rst = 1'b1, model_enabled = 1'b0;
  realtime model_release = -1, enable_rise = -1, enable_fall = -1;
  int releases = 0, restarts = 0;
  logic [7:0] release_phases = '0;

  function automatic logic both_high();
    return EN === 1'b1 && BIASOK === 1'b1;
  endfunction

  task automatic check_release(input realtime due);
    #(RELEASE - 1);
    if (model_release == due) expect_equal("RST just before its release", RST, 1'b1);
    #2;
    if (model_release == due) expect_equal("RST just after its release", RST, 1'b0);
  endtask

  always @(EN, BIASOK)
    if (!both_high()) begin
      if (model_release >= 0) restarts++;
      model_rst = 1'b1;
      model_enabled = 1'b0;
      model_release = -1;
      enable_fall = $realtime;
      fork
        begin
          #1;
          if (!both_high()) expect_equal("RST just after EN or BIASOK fell", RST, 1'b1);
        end
      join_none
    end else if (!model_enabled) begin
      model_enabled = 1'b1;
      enable_rise = $realtime;
    end

  always @(posedge CLK)
    if (both_high() && model_release < 0) begin
      model_release = $realtime + RELEASE;
      fork
        check_release(model_release);
      join_none
    end

  always @(negedge CLK)
    if (both_high() && $realtime == model_release) begin
      model_rst = 1'b0;
      releases++;
      release_phases[(longint'(enable_rise) - HALF) % PERIOD / (PERIOD / 8)] = 1'b1;
    end

  // RST rises only as EN or BIASOK falls, and falls only at its release edge
  always @(RST) begin
    if (RST === 1'b1 && $realtime != enable_fall) begin
      failures++;
      $display("fail at %0t ns: RST rose while EN and BIASOK stayed high", $time);
    end
    if (RST === 1'b0 && $realtime != model_release) begin
      failures++;
      $display("fail at %0t ns: RST fell away from its release edge", $time);
    end
    if (RST !== 1'b0 && RST !== 1'b1) begin
      failures++;
      $display("fail at %0t ns: RST is %b", $time, RST);
    end
  end

  // compare a quarter period after every edge
  always @(CLK) begin
    logic high;
    high = CLK;
    #(HALF / 2);
    expect_equal("RST", RST, model_rst);
    expect_equal("TDO", TDO, model_tdo);
    expect_equal("INJP", INJP, model_active() && (high ? !model_negative : model_negative));
    expect_equal("INJN", INJN, model_active() && (high ? model_negative : !model_negative));
  end

  // outputs move only at a clock edge, or as TEN falls, and once at most
  realtime clock_edge = 0, ten_fall = 0, injp_change = -1, injn_change = -1;

  always @(CLK) clock_edge = $realtime;
  always @(negedge TEN) ten_fall = $realtime;

  always @(INJP) begin
    if ($realtime != ten_fall && ($realtime != clock_edge || injp_change == $realtime)) begin
      failures++;
      $display("fail at %0t ns: INJP moved away from a clock edge or twice", $time);
    end
    injp_change = $realtime;
  end

  always @(INJN) begin
    if ($realtime != ten_fall && ($realtime != clock_edge || injn_change == $realtime)) begin
      failures++;
      $display("fail at %0t ns: INJN moved away from a clock edge or twice", $time);
    end
    injn_change = $realtime;
  end

  // tester
  // TDI changes at falling edges, and so does TEN unless a test drops it at a
  // random time. The bit set at the j-th falling edge after TEN rose is read at
  // the (j+1)-th rising edge, so a slot's first bit is the one set at the
  // second falling edge.
  int tester_edges = 0;

  task automatic put(input logic bit_value);
    @(negedge CLK);
    TDI = bit_value;
    if (TEN) tester_edges++;
  endtask

  task automatic wait_periods(input int periods);
    repeat (periods) put(1'b0);
  endtask

  task automatic to_slot_start();
    while (tester_edges < 1 || (tester_edges - 1) % 8 != 0) put(1'b0);
  endtask

  function automatic logic [7:0] make_frame(input logic [1:0] opcode, input logic [3:0] size);
    logic [6:0] body;
    body = {1'b1, opcode, size};
    return {body, ^body};
  endfunction

  task automatic send(input logic [7:0] frame, input logic accepted);
    to_slot_start();
    for (int i = 7; i >= 0; i--) put(frame[i]);
    // TDO is read a quarter period after the parity bit's rising edge
    @(posedge CLK);
    #(HALF / 2 + 1);
    expect_equal("TDO after a frame", TDO, accepted);
  endtask

  // a frame one period after its slot starts, so that slot lacks a start bit
  task automatic late(input logic [7:0] frame);
    to_slot_start();
    put(1'b0);
    for (int i = 7; i >= 1; i--) put(frame[i]);
    @(posedge CLK);
    #(HALF / 2 + 1);
    expect_equal("TDO after a late frame", TDO, 1'b0);
    put(frame[0]);
  endtask

  task automatic ten_low(input int periods);
    @(negedge CLK);
    TEN = 1'b0;
    TDI = 1'b0;
    tester_edges = 0;
    repeat (periods) @(negedge CLK);
    TEN = 1'b1;
  endtask

  function automatic int pick(input int count);
    return ($random(seed) & 32'h7fffffff) % count;
  endfunction

  localparam logic [1:0] IDLE = 2'd0, PLUS = 2'd1, MINUS = 2'd2, STEP = 2'd3;

  task automatic controller_run();
    logic [7:0] frame;
    int kind, cut;

    // reset, then every opcode
    ten_low(4);
    wait_periods(3);
    send(make_frame(PLUS, 4'd0), 1'b1);
    expect_equal("frame of plus with k 0", make_frame(PLUS, 4'd0) == 8'b1_01_0000_0, 1'b1);
    wait_periods(12);
    send(make_frame(MINUS, 4'd5), 1'b1);
    wait_periods(12);
    send(make_frame(IDLE, 4'd0), 1'b1);
    wait_periods(12);
    for (int size = 0; size < 5; size++) begin
      send(make_frame(STEP, 4'(size)), 1'b1);
      wait_periods(5 << size);
    end

    // step with the largest k holds plus
    send(make_frame(STEP, 4'd15), 1'b1);
    wait_periods(200);

    // bad frames clear TDO and leave injection as it was
    send(make_frame(MINUS, 4'd2), 1'b1);
    send(make_frame(PLUS, 4'd2) ^ 8'b0000_0001, 1'b0);
    wait_periods(10);
    send(make_frame(STEP, 4'd1), 1'b1);
    send(make_frame(PLUS, 4'd3) ^ 8'b0000_1000, 1'b0);
    wait_periods(20);
    send(make_frame(PLUS, 4'd0) & 8'b0111_1111, 1'b0);  // missing start bit
    wait_periods(10);
    send(make_frame(MINUS, 4'd9), 1'b1);
    late(make_frame(PLUS, 4'd0));
    wait_periods(10);
    send(8'b0000_0001, 1'b0);
    wait_periods(10);

    // TEN dropped in the middle of a frame
    send(make_frame(PLUS, 4'd0), 1'b1);
    to_slot_start();
    frame = make_frame(MINUS, 4'd0);
    for (int i = 7; i >= 4; i--) put(frame[i]);
    ten_low(2);
    wait_periods(4);
    for (int i = 3; i >= 0; i--) put(frame[i]);
    wait_periods(10);
    send(make_frame(STEP, 4'd2), 1'b1);
    wait_periods(6);
    @(negedge CLK);
    #(HALF / 3) TEN = 1'b0;  // asynchronous fall
    tester_edges = 0;
    repeat (3) @(negedge CLK);
    TEN = 1'b1;
    wait_periods(4);
    send(make_frame(MINUS, 4'd1), 1'b1);
    wait_periods(6);

    // random slots from the fixed seed
    for (int slot = 0; slot < 400; slot++) begin
      kind = pick(10);
      frame = make_frame(2'(pick(4)), 4'(pick(16) < 12 ? pick(4) : pick(16)));
      if (kind == 0) begin
        send(frame ^ (8'd1 << pick(8)), 1'b0);  // one bit flipped
      end else if (kind == 1) begin
        send(frame & 8'b0111_1111, 1'b0);  // start bit missing
      end else if (kind == 2) begin
        wait_periods(1 + pick(20));  // blank slots
      end else if (kind == 3) begin
        cut = pick(7);
        to_slot_start();
        for (int i = 7; i > cut; i--) put(frame[i]);
        if (pick(2) == 1) begin
          @(negedge CLK);
          #(100 + pick(HALF / 2 - 200)) TEN = 1'b0;
          tester_edges = 0;
          TDI = 1'b0;
          repeat (1 + pick(3)) @(negedge CLK);
          TEN = 1'b1;
        end else begin
          ten_low(1 + pick(3));
        end
      end else begin
        send(frame, 1'b1);
        wait_periods(pick(3) == 0 ? 2 << pick(6) : pick(8));
      end
    end
    wait_periods(40);
  endtask

  // sequencer stimulus
  // EN and BIASOK change an odd number of ns after a rising edge, so never at
  // a clock edge or at the compare times a quarter period after one, where
  // the model and the RTL would race.
  function automatic int sequencer_pick(input int count);
    return ($random(sequencer_seed) & 32'h7fffffff) % count;
  endfunction

  task automatic after_rise(input int offset);
    @(posedge CLK);
    #offset;
  endtask

  task automatic hold(input int periods);
    repeat (periods) @(posedge CLK);
  endtask

  task automatic sequencer_run();
    int low;
    int phases[$] = '{1251, 3751, 6251, 8751, 11251, 13751, 16251, 18751, 51, HALF - 49, HALF + 51, PERIOD - 49};
    int glitches[$] = '{3001, HALF - 101, HALF + 1001, PERIOD - 151};

    // power-up, EN before BIASOK
    #(HALF / 4 + 1) {EN, BIASOK} = 2'b00;
    hold(2);
    after_rise(7001);
    EN = 1'b1;
    hold(2);
    after_rise(3001);
    BIASOK = 1'b1;
    hold(5);

    // EN rising at every eighth of the period and next to each edge
    foreach (phases[i]) begin
      after_rise(7001);
      EN = 1'b0;
      after_rise(phases[i]);
      EN = 1'b1;
      hold(4);
    end

    // 100 ns BIASOK glitches while running
    foreach (glitches[i]) begin
      after_rise(glitches[i]);
      BIASOK = 1'b0;
      #100 BIASOK = 1'b1;
      hold(5);
    end

    // glitches while the release is counted, and in its last half period
    after_rise(4001);
    EN = 1'b0;
    after_rise(4001);
    EN = 1'b1;
    after_rise(6001);
    BIASOK = 1'b0;
    #200 BIASOK = 1'b1;
    hold(2);
    after_rise(HALF + 2001);
    EN = 1'b0;
    #30 EN = 1'b1;
    hold(5);

    // EN toggled while running
    after_rise(12001);
    EN = 1'b0;
    after_rise(12001);
    EN = 1'b1;
    hold(5);

    // both low, BIASOK back first, EN toggled while BIASOK is low
    after_rise(2001);
    EN = 1'b0;
    #2000 BIASOK = 1'b0;
    after_rise(1001);
    EN = 1'b1;
    after_rise(5001);
    EN = 1'b0;
    after_rise(9001);
    BIASOK = 1'b1;
    after_rise(15001);
    EN = 1'b1;
    hold(5);

    // random drops of EN, BIASOK or both from a fixed seed
    for (int drop = 0; drop < 300; drop++) begin
      low = sequencer_pick(3) == 0 ? 2 * sequencer_pick(50) + 20 : 2 * sequencer_pick(2 * PERIOD) + 2;
      after_rise(2 * sequencer_pick(HALF) + 1);
      case (sequencer_pick(3))
        0: EN = 1'b0;
        1: BIASOK = 1'b0;
        default: {EN, BIASOK} = 2'b00;
      endcase
      #low {EN, BIASOK} = 2'b11;
      hold(sequencer_pick(7));
    end
    hold(5);
  endtask

  initial begin
    fork
      controller_run();
      sequencer_run();
    join

    expect_equal("frames accepted by the model", model_accepted > 400 / 2, 1'b1);
    expect_equal("frames rejected by the model", model_rejected > 400 / 10, 1'b1);
    expect_equal("releases from every eighth of the period", release_phases == 8'hff, 1'b1);
    expect_equal("releases by the model", releases > 100, 1'b1);
    expect_equal("restarts by the model", restarts > 100, 1'b1);
    $display("accepted %0d frames, rejected %0d", model_accepted, model_rejected);
    $display("released RST %0d times, restarted %0d times", releases, restarts);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
