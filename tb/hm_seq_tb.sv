`timescale 1ps / 1fs

module hm_seq_tb #(
  parameter real GM_ETA       = 17.0e-3,
  parameter real R_F          = 1.25e3,
  parameter real F_POLE       = 55.0e6,
  parameter real EN_RTHZ      = 0.0,
  parameter real T_WAKE       = 600.0e-9,
  parameter real RF_AMPLITUDE = 3.1623e-3,
  parameter real T_STEP       = 5.0e-12,
  parameter int  SEED         = 1
);

  localparam int  PRE_CYCLES     = 8;
  localparam int  SETTLE_CYCLES  = 8;
  localparam real PI             = 3.14159265358979;
  localparam real PS             = 1.0e-12;
  localparam real T_CLK          = 50000.0;
  localparam real F_RF           = 433.0e6;
  localparam real F_LO           = 423.0e6;
  localparam real F_IF           = F_RF - F_LO;
  localparam real READY_LIMIT    = 950000.0;
  localparam real TOLERANCE_DB   = 0.5;
  localparam real SAMPLE_STEP    = 50.0;
  localparam int  PERIOD_SAMPLES = 2000;
  localparam int  MIN_PERIODS    = 3;
  localparam int  HOLD_CYCLES    = 30;

  logic clk    = 1'b0;
  logic rst_n  = 1'b1;
  logic en_req = 1'b0;
  logic iq_req = 1'b0;
  logic lo_p   = 1'b1;
  logic lo_n;
  logic [3:0] phases = 4'b0001;
  logic always_on = 1'b1;
  logic always_off = 1'b0;
  logic zero = 1'b0;
  logic bias_en, pre, ready, en_q;
  real  rf = 0.0;
  real  if_diff, if_q_diff, if_final, if_unused, if_iq_final, if_q_final;

  assign lo_n = ~lo_p;

  // The lo follows iq_req at once, as the source that requests the mode
  // also switches its lo.
  logic mixer_lo_p, mixer_lo_n, mixer_lo_qp, mixer_lo_qn;

  assign mixer_lo_p  = iq_req ? phases[0] : lo_p;
  assign mixer_lo_qp = iq_req ? phases[1] : 1'b0;
  assign mixer_lo_n  = iq_req ? phases[2] : lo_n;
  assign mixer_lo_qn = iq_req ? phases[3] : 1'b0;

  hm_seq dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .en_req (en_req),
    .iq_req (iq_req),
    .bias_en(bias_en),
    .pre    (pre),
    .ready  (ready),
    .en_q   (en_q)
  );

  hm_mixer_rnm #(
    .GM_ETA(GM_ETA), .R_F(R_F), .F_POLE(F_POLE), .EN_RTHZ(EN_RTHZ),
    .T_WAKE(T_WAKE), .T_STEP(T_STEP), .SEED(SEED)
  ) mixer (
    .rf(rf), .lo_p(mixer_lo_p), .lo_n(mixer_lo_n), .en(bias_en),
    .lo_qp(mixer_lo_qp), .lo_qn(mixer_lo_qn), .en_q(en_q),
    .if_diff(if_diff), .if_q_diff(if_q_diff)
  );

  // enabled from the start in each mode, so their IF is the final amplitude
  hm_mixer_rnm #(
    .GM_ETA(GM_ETA), .R_F(R_F), .F_POLE(F_POLE), .EN_RTHZ(EN_RTHZ),
    .T_WAKE(T_WAKE), .T_STEP(T_STEP), .SEED(SEED)
  ) settled (
    .rf(rf), .lo_p(lo_p), .lo_n(lo_n), .en(always_on),
    .lo_qp(zero), .lo_qn(zero), .en_q(always_off),
    .if_diff(if_final), .if_q_diff(if_unused)
  );

  hm_mixer_rnm #(
    .GM_ETA(GM_ETA), .R_F(R_F), .F_POLE(F_POLE), .EN_RTHZ(EN_RTHZ),
    .T_WAKE(T_WAKE), .T_STEP(T_STEP), .SEED(SEED)
  ) settled_iq (
    .rf(rf), .lo_p(phases[0]), .lo_n(phases[2]), .en(always_on),
    .lo_qp(phases[1]), .lo_qn(phases[3]), .en_q(always_on),
    .if_diff(if_iq_final), .if_q_diff(if_q_final)
  );

  // clock, lo and rf
  always #(T_CLK / 2.0) clk = ~clk;

  always #(0.5 / F_LO / PS) lo_p = ~lo_p;

  // four phases at 25 %, lo_p, lo_qp, lo_n and lo_qn in turn
  always #(0.25 / F_LO / PS) phases = {phases[2:0], phases[3]};

  // The rf update sits half a model step off the model's own steps, so the
  // model never reads it in the same time slot as it changes.
  initial begin
    #(0.5 * T_STEP / PS);
    forever begin
      rf = RF_AMPLITUDE * $sin(2.0 * PI * F_RF * $realtime * PS);
      #(T_STEP / PS);
    end
  end

  // failures
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("failure at %.3f ns: %s", $realtime / 1000.0, message);
  endtask

  function automatic real distance(input real a, input real b);
    return (a > b) ? a - b : b - a;
  endfunction

  // request state
  // request_time is the request or the change of mode that the running
  // sequence answers.
  bit      active = 1'b0;
  realtime active_since = 0.0;
  realtime inactive_since = -1.0e9;
  realtime request_time = 0.0;
  realtime mode_since = -1.0e9;
  bit      reset_seen = 1'b0;
  bit      deadline_reported = 1'b0;

  always @(en_req or rst_n) begin
    if ((en_req === 1'b1 && rst_n === 1'b1) != active) begin
      active = !active;
      if (active) begin
        active_since = $realtime;
        request_time = $realtime;
        deadline_reported = 1'b0;
      end else begin
        inactive_since = $realtime;
      end
    end
  end

  always @(iq_req) mode_since = $realtime;

  // output edges
  // A sequence starts where bias_en rises, or where en_q changes with bias_en
  // already high, which is a change of mode while awake.
  realtime bias_rise = -1.0e9;
  realtime pre_rise = -1.0e9;
  realtime pre_fall = -1.0e9;
  realtime en_q_rise = -1.0e9;
  realtime en_q_change = -1.0e9;
  realtime start = -1.0e9;
  int      full_precharges = 0;
  int      ready_rises = 0;
  int      bias_rises = 0;
  int      restarts = 0;
  bit      ready_high = 1'b0;

  always @(posedge bias_en) begin
    bias_rise = $realtime;
    start = $realtime;
    bias_rises++;
    #1;
    if (pre !== 1'b1 || pre_rise != bias_rise)
      fail("bias_en rose without pre");
  end

  always @(posedge pre) begin
    pre_rise = $realtime;
    #1;
    if (bias_en !== 1'b1)
      fail("pre rose without bias_en");
    else if (bias_rise != pre_rise && en_q_change != pre_rise)
      fail("pre rose with neither bias_en nor a change of mode");
  end

  always @(en_q) begin
    realtime now;
    now = $realtime;
    en_q_change = now;
    if (en_q === 1'b1)
      en_q_rise = now;
    #1;
    if (bias_en === 1'b1 && bias_rise != now) begin
      restarts++;
      start = now;
      if (mode_since < active_since)
        fail("en_q changed with bias_en high and no change of mode during the request");
      request_time = mode_since;
      deadline_reported = 1'b0;
      if (pre !== 1'b1)
        fail("pre not high after a change of mode");
      if (ready !== 1'b0)
        fail("ready still high after a change of mode");
    end
  end

  // A precharge counts as full when the request that raised it is still held.
  always @(negedge pre) begin
    pre_fall = $realtime;
    if (active && active_since <= start - 2.0 * T_CLK) begin
      full_precharges++;
      if (distance(pre_fall - start, PRE_CYCLES * T_CLK) > 1.0)
        fail($sformatf("pre fell %.2f clocks after the sequence started, not %0d", (pre_fall - start) / T_CLK,
                       PRE_CYCLES));
    end
  end

  always @(posedge ready) begin
    ready_rises++;
    ready_high = 1'b1;
    if (!active) begin
      fail("ready rose with the request low");
    end else begin
      if ($realtime - request_time < (PRE_CYCLES + SETTLE_CYCLES + 2) * T_CLK)
        fail($sformatf("ready rose %.1f ns after the request, before a whole sequence",
                       ($realtime - request_time) / 1000.0));
      if ($realtime - request_time > READY_LIMIT && !deadline_reported)
        fail($sformatf("ready rose %.1f ns after the request", ($realtime - request_time) / 1000.0));
    end
    if ($realtime - bias_rise < T_WAKE / PS)
      fail($sformatf("ready rose %.1f ns after bias_en, before the %.1f ns wake-up of the analog blocks",
                     ($realtime - bias_rise) / 1000.0, T_WAKE * 1.0e9));
    if (en_q === 1'b1 && $realtime - en_q_rise < T_WAKE / PS)
      fail($sformatf("ready rose %.1f ns after en_q, before the %.1f ns wake-up of the Q amplifier",
                     ($realtime - en_q_rise) / 1000.0, T_WAKE * 1.0e9));
    if (pre !== 1'b0 || distance($realtime - pre_fall, SETTLE_CYCLES * T_CLK) > 1.0)
      fail($sformatf("ready rose %.2f clocks after pre fell, not %0d",
                     ($realtime - pre_fall) / T_CLK, SETTLE_CYCLES));
  end

  // A fall at a change of mode is checked where en_q changes.
  always @(negedge ready) begin
    realtime now;
    now = $realtime;
    #1;
    if (ready_high && now - inactive_since > 3.0 * T_CLK + 1.0 && en_q_change != now)
      fail("ready fell while the request was held");
    ready_high = 1'b0;
    close_episode();
  end

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    #1;
    if ({en_q, bias_en, pre, ready} !== 4'b0000)
      fail($sformatf("outputs %b did not clear at once on rst_n", {en_q, bias_en, pre, ready}));
  end

  // Each output is checked at every clock edge against the request and mode
  // that the edge two clocks earlier sampled, which covers the drop within
  // three clocks and a pulse that no edge sampled.
  logic [2:0] sampled = 3'b000;
  logic [2:0] mode_sampled = 3'b000;

  initial forever begin
    @(posedge clk);
    sampled = {sampled[1:0], active};
    mode_sampled = {mode_sampled[1:0], iq_req === 1'b1};
    // after the checks of the edges themselves, which see a change of mode
    #2;
    if (reset_seen && ^{en_q, bias_en, pre, ready} === 1'bx)
      fail($sformatf("outputs %b unknown", {en_q, bias_en, pre, ready}));
    if (!sampled[2] && {en_q, bias_en, pre, ready} !== 4'b0000)
      fail($sformatf("outputs %b high with no request sampled two edges earlier", {en_q, bias_en, pre, ready}));
    if (pre === 1'b1 && bias_en !== 1'b1)
      fail("pre high without bias_en");
    if (en_q === 1'b1 && bias_en !== 1'b1)
      fail("en_q high without bias_en");
    if (bias_en === 1'b1 && en_q !== mode_sampled[2])
      fail($sformatf("en_q is %b where the mode sampled two edges earlier is %b", en_q, mode_sampled[2]));
    if (active && $realtime - request_time > READY_LIMIT && ready !== 1'b1 && !deadline_reported) begin
      fail("ready not high 950 ns after the request");
      deadline_reported = 1'b1;
    end
  end

  // IF amplitude over whole 10 MHz periods while ready is high
  // In I/Q mode both outputs are held to the settled model of that mode.
  int  if_periods = 0;
  int  iq_periods = 0;
  int  episode_periods = 0;
  int  episode_misses = 0;
  real episode_worst_db = 0.0;

  task automatic close_episode();
    if (episode_misses > 0)
      fail($sformatf("IF more than %.1f dB from final in %0d of %0d periods with ready high, worst %.2f dB",
                     TOLERANCE_DB, episode_misses, episode_periods, episode_worst_db));
    episode_periods = 0;
    episode_misses = 0;
    episode_worst_db = 0.0;
  endtask

  task automatic compare(input real amplitude, input real final_amplitude, input string output_name);
    real error_db;
    if (final_amplitude <= 0.0) begin
      fail($sformatf("the settled model gives no IF at %s", output_name));
    end else begin
      error_db = (amplitude > 0.0) ? 20.0 * $log10(amplitude / final_amplitude) : -1000.0;
      if (distance(error_db, 0.0) > TOLERANCE_DB) begin
        episode_misses++;
        if (distance(error_db, 0.0) > distance(episode_worst_db, 0.0))
          episode_worst_db = error_db;
      end
    end
  endtask

  function automatic real amplitude(input real in_phase, input real quadrature);
    return 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / PERIOD_SAMPLES;
  endfunction

  initial begin : if_periods_loop
    real phase, c, s;
    real in_phase, quadrature, final_in_phase, final_quadrature;
    real iq_in_phase, iq_quadrature, q_in_phase, q_quadrature, q_final_in_phase, q_final_quadrature;
    bit  ready_throughout, mode_throughout;
    logic period_mode;
    #(SAMPLE_STEP / 2.0);
    forever begin
      in_phase = 0.0;
      quadrature = 0.0;
      final_in_phase = 0.0;
      final_quadrature = 0.0;
      iq_in_phase = 0.0;
      iq_quadrature = 0.0;
      q_in_phase = 0.0;
      q_quadrature = 0.0;
      q_final_in_phase = 0.0;
      q_final_quadrature = 0.0;
      ready_throughout = 1'b1;
      mode_throughout = 1'b1;
      period_mode = iq_req;
      for (int n = 0; n < PERIOD_SAMPLES; n++) begin
        phase = 2.0 * PI * F_IF * $realtime * PS;
        c = $cos(phase);
        s = $sin(phase);
        in_phase += if_diff * c;
        quadrature += if_diff * s;
        if (period_mode) begin
          final_in_phase += if_iq_final * c;
          final_quadrature += if_iq_final * s;
          q_in_phase += if_q_diff * c;
          q_quadrature += if_q_diff * s;
          q_final_in_phase += if_q_final * c;
          q_final_quadrature += if_q_final * s;
        end else begin
          final_in_phase += if_final * c;
          final_quadrature += if_final * s;
        end
        if (ready !== 1'b1)
          ready_throughout = 1'b0;
        if (iq_req !== period_mode)
          mode_throughout = 1'b0;
        #(SAMPLE_STEP);
      end
      if (ready_throughout && ready === 1'b1 && mode_throughout && iq_req === period_mode) begin
        if_periods++;
        episode_periods++;
        compare(amplitude(in_phase, quadrature), amplitude(final_in_phase, final_quadrature), "if");
        if (period_mode) begin
          iq_periods++;
          compare(amplitude(q_in_phase, q_quadrature), amplitude(q_final_in_phase, q_final_quadrature), "if_q");
        end
      end
    end
  end

  // stimulus
  int expected_precharges = 0;
  int expected_readies = 0;
  int held_readies = 0;
  int held_iq_readies = 0;

  task automatic after_edge(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  // a request held until ready has been high for several IF periods
  task automatic held_request(input real rise_offset, input real fall_offset);
    after_edge(rise_offset);
    en_req = 1'b1;
    expected_precharges++;
    expected_readies++;
    held_readies++;
    repeat (HOLD_CYCLES) @(posedge clk);
    #(fall_offset);
    en_req = 1'b0;
    repeat (8) @(posedge clk);
  endtask

  task automatic expect_outputs(input logic [3:0] expected, input string state);
    if ({en_q, bias_en, pre, ready} !== expected)
      fail($sformatf("outputs %b where %s should show %b", {en_q, bias_en, pre, ready}, state, expected));
  endtask

  // The request rises mid-cycle and is sampled half a clock later, so pre
  // falls 10.5 clocks and ready rises 18.5 clocks after the rise. The given
  // number of clocks later, rst_n is held low for two clocks or en_req drops
  // for one sampled edge, and the sequence must then run again in full.
  task automatic interrupted_request(input int cycles, input logic [3:0] expected, input string state,
                                     input bit by_reset);
    after_edge(T_CLK / 2.0);
    en_req = 1'b1;
    if (cycles > 10)
      expected_precharges++;
    if (cycles > 18)
      expected_readies++;
    #(cycles * T_CLK);
    expect_outputs(expected, state);
    if (by_reset) begin
      rst_n = 1'b0;
      #(2.0 * T_CLK);
      rst_n = 1'b1;
    end else begin
      en_req = 1'b0;
      #(1.2 * T_CLK);
      en_req = 1'b1;
    end
    expected_precharges++;
    expected_readies++;
    held_readies++;
    if (iq_req)
      held_iq_readies++;
    repeat (HOLD_CYCLES) @(posedge clk);
    #(T_CLK / 2.0);
    en_req = 1'b0;
    repeat (8) @(posedge clk);
  endtask

  // The mode changes the given number of clocks after a mid-cycle request,
  // or before it when the number is negative. A change with bias_en high
  // starts the sequence again, and the request is held 30 clocks past it.
  task automatic mode_change(input logic to_iq, input real cycles, input logic [3:0] expected,
                             input string state);
    iq_req = !to_iq;
    repeat (4) @(posedge clk);
    after_edge(T_CLK / 2.0);
    if (cycles < 0.0) begin
      iq_req = to_iq;
      #(-cycles * T_CLK);
      en_req = 1'b1;
    end else begin
      en_req = 1'b1;
      if (cycles > 10.0)
        expected_precharges++;
      if (cycles > 18.0)
        expected_readies++;
      #(cycles * T_CLK);
      expect_outputs(expected, state);
      iq_req = to_iq;
    end
    expected_precharges++;
    expected_readies++;
    held_readies++;
    if (to_iq)
      held_iq_readies++;
    repeat (HOLD_CYCLES) @(posedge clk);
    #(T_CLK / 2.0);
    en_req = 1'b0;
    repeat (8) @(posedge clk);
  endtask

  int blip_start;

  initial begin
    #5000;
    rst_n = 1'b0;
    #55000;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // request just after and just before a clock edge
    held_request(200.0, T_CLK / 2.0);
    held_request(T_CLK - 200.0, 200.0);
    held_request(T_CLK / 2.0, T_CLK - 200.0);

    // dropped in precharge and raised again after the outputs fell
    after_edge(T_CLK / 2.0);
    en_req = 1'b1;
    #(6.0 * T_CLK);
    expect_outputs(4'b0110, "precharge");
    en_req = 1'b0;
    repeat (4) @(posedge clk);
    held_request(200.0, T_CLK / 2.0);

    // dropped for one sampled clock and raised again
    interrupted_request(6, 4'b0110, "precharge", 1'b0);
    interrupted_request(14, 4'b0100, "settle", 1'b0);
    interrupted_request(22, 4'b0101, "ready", 1'b0);

    // rst_n in each state
    after_edge(T_CLK / 2.0);
    expect_outputs(4'b0000, "idle");
    rst_n = 1'b0;
    #(2.0 * T_CLK);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    interrupted_request(1, 4'b0000, "synchronising", 1'b1);
    interrupted_request(6, 4'b0110, "precharge", 1'b1);
    interrupted_request(14, 4'b0100, "settle", 1'b1);
    interrupted_request(22, 4'b0101, "ready", 1'b1);

    // a change of mode in each state, both ways
    mode_change(1'b1, -3.0, 4'b0000, "asleep");
    mode_change(1'b0, -3.0, 4'b0000, "asleep");
    mode_change(1'b1, 6.0, 4'b0110, "precharge");
    mode_change(1'b0, 6.0, 4'b1110, "precharge in I/Q mode");
    mode_change(1'b1, 14.0, 4'b0100, "settle");
    mode_change(1'b0, 14.0, 4'b1100, "settle in I/Q mode");
    mode_change(1'b1, 22.0, 4'b0101, "ready");
    mode_change(1'b0, 22.0, 4'b1101, "ready in I/Q mode");

    // a change just after an edge, the latest ready allowed
    mode_change(1'b1, 21.504, 4'b0101, "ready");

    // rst_n and a dropped request in I/Q mode
    interrupted_request(22, 4'b1101, "ready in I/Q mode", 1'b1);
    interrupted_request(14, 4'b1100, "settle in I/Q mode", 1'b0);
    iq_req = 1'b0;
    repeat (4) @(posedge clk);

    // a pulse that no edge samples
    after_edge(10000.0);
    en_req = 1'b1;
    #20000;
    en_req = 1'b0;
    repeat (10) @(posedge clk);

    // a pulse that one edge samples
    blip_start = bias_rises;
    after_edge(30000.0);
    en_req = 1'b1;
    #40000;
    en_req = 1'b0;
    repeat (10) @(posedge clk);
    if (bias_rises != blip_start)
      $display("note: a pulse sampled by one edge raised bias_en and pre for one clock");

    // a whole sequence after the short requests
    held_request(200.0, T_CLK / 2.0);

    // every check must have run
    if (full_precharges != expected_precharges)
      fail($sformatf("%0d whole precharges where %0d were expected", full_precharges, expected_precharges));
    if (ready_rises != expected_readies)
      fail($sformatf("ready rose %0d times where %0d were expected", ready_rises, expected_readies));
    if (if_periods < MIN_PERIODS * held_readies)
      fail($sformatf("IF checked over %0d periods, fewer than %0d", if_periods, MIN_PERIODS * held_readies));
    if (iq_periods < MIN_PERIODS * held_iq_readies)
      fail($sformatf("I/Q outputs checked over %0d periods, fewer than %0d", iq_periods,
                     MIN_PERIODS * held_iq_readies));

    $display("if_periods = %0d", if_periods);
    $display("iq_periods = %0d", iq_periods);
    $display("restarts = %0d", restarts);
    $display("sequences = %0d", expected_readies);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
