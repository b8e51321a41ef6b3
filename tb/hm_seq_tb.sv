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
  logic lo_p   = 1'b1;
  logic lo_n;
  logic always_on = 1'b1;
  logic bias_en, pre, ready;
  real  rf = 0.0;
  real  if_diff, if_final;

  assign lo_n = ~lo_p;

  hm_seq dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .en_req (en_req),
    .bias_en(bias_en),
    .pre    (pre),
    .ready  (ready)
  );

  hm_mixer_rnm #(
    .GM_ETA(GM_ETA), .R_F(R_F), .F_POLE(F_POLE), .EN_RTHZ(EN_RTHZ),
    .T_WAKE(T_WAKE), .T_STEP(T_STEP), .SEED(SEED)
  ) mixer (
    .rf(rf), .lo_p(lo_p), .lo_n(lo_n), .en(bias_en), .if_diff(if_diff)
  );

  // enabled from the start, so its IF is the final amplitude
  hm_mixer_rnm #(
    .GM_ETA(GM_ETA), .R_F(R_F), .F_POLE(F_POLE), .EN_RTHZ(EN_RTHZ),
    .T_WAKE(T_WAKE), .T_STEP(T_STEP), .SEED(SEED)
  ) settled (
    .rf(rf), .lo_p(lo_p), .lo_n(lo_n), .en(always_on), .if_diff(if_final)
  );

  // clock, lo and rf
  always #(T_CLK / 2.0) clk = ~clk;

  always #(0.5 / F_LO / PS) lo_p = ~lo_p;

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
  bit      active = 1'b0;
  realtime active_since = 0.0;
  realtime inactive_since = -1.0e9;
  bit      reset_seen = 1'b0;
  bit      deadline_reported = 1'b0;

  always @(en_req or rst_n) begin
    if ((en_req === 1'b1 && rst_n === 1'b1) != active) begin
      active = !active;
      if (active) begin
        active_since = $realtime;
        deadline_reported = 1'b0;
      end else begin
        inactive_since = $realtime;
      end
    end
  end

  // output edges
  realtime bias_rise = -1.0e9;
  realtime pre_rise = -1.0e9;
  realtime pre_fall = -1.0e9;
  int      full_precharges = 0;
  int      ready_rises = 0;
  int      bias_rises = 0;
  bit      ready_high = 1'b0;

  always @(posedge bias_en) begin
    bias_rise = $realtime;
    bias_rises++;
    #1;
    if (pre !== 1'b1 || pre_rise != bias_rise)
      fail("bias_en rose without pre");
  end

  always @(posedge pre) begin
    pre_rise = $realtime;
    #1;
    if (bias_en !== 1'b1 || bias_rise != pre_rise)
      fail("pre rose without bias_en rising with it");
  end

  // A precharge counts as full when the request that raised it is still held.
  always @(negedge pre) begin
    pre_fall = $realtime;
    if (active && active_since <= pre_rise - 2.0 * T_CLK) begin
      full_precharges++;
      if (distance(pre_fall - pre_rise, PRE_CYCLES * T_CLK) > 1.0)
        fail($sformatf("pre lasted %.2f clocks, not %0d", (pre_fall - pre_rise) / T_CLK, PRE_CYCLES));
    end
  end

  always @(posedge ready) begin
    ready_rises++;
    ready_high = 1'b1;
    if (!active) begin
      fail("ready rose with the request low");
    end else begin
      if ($realtime - active_since < (PRE_CYCLES + SETTLE_CYCLES + 2) * T_CLK)
        fail($sformatf("ready rose %.1f ns after the request, before a whole sequence",
                       ($realtime - active_since) / 1000.0));
      if ($realtime - active_since > READY_LIMIT && !deadline_reported)
        fail($sformatf("ready rose %.1f ns after the request", ($realtime - active_since) / 1000.0));
    end
    if ($realtime - bias_rise < T_WAKE / PS)
      fail($sformatf("ready rose %.1f ns after bias_en, before the %.1f ns wake-up of the analog blocks",
                     ($realtime - bias_rise) / 1000.0, T_WAKE * 1.0e9));
    if (pre !== 1'b0 || distance($realtime - pre_fall, SETTLE_CYCLES * T_CLK) > 1.0)
      fail($sformatf("ready rose %.2f clocks after pre fell, not %0d",
                     ($realtime - pre_fall) / T_CLK, SETTLE_CYCLES));
  end

  always @(negedge ready) begin
    if (ready_high && $realtime - inactive_since > 3.0 * T_CLK + 1.0)
      fail("ready fell while the request was held");
    ready_high = 1'b0;
    close_episode();
  end

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    #1;
    if ({bias_en, pre, ready} !== 3'b000)
      fail($sformatf("outputs %b did not clear at once on rst_n", {bias_en, pre, ready}));
  end

  // Each output is checked at every clock edge against the request that the
  // edge two clocks earlier sampled, which covers the drop within three clocks
  // and a pulse that no edge sampled.
  logic [2:0] sampled = 3'b000;

  initial forever begin
    @(posedge clk);
    sampled = {sampled[1:0], active};
    #1;
    if (reset_seen && ^{bias_en, pre, ready} === 1'bx)
      fail($sformatf("outputs %b unknown", {bias_en, pre, ready}));
    if (!sampled[2] && {bias_en, pre, ready} !== 3'b000)
      fail($sformatf("outputs %b high with no request sampled two edges earlier", {bias_en, pre, ready}));
    if (pre === 1'b1 && bias_en !== 1'b1)
      fail("pre high without bias_en");
    if (active && $realtime - active_since > READY_LIMIT && ready !== 1'b1 && !deadline_reported) begin
      fail("ready not high 950 ns after the request");
      deadline_reported = 1'b1;
    end
  end

  // IF amplitude over whole 10 MHz periods while ready is high
  int  if_periods = 0;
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

  initial begin : if_periods_loop
    real phase, in_phase, quadrature, final_in_phase, final_quadrature;
    real amplitude, final_amplitude, error_db;
    bit  ready_throughout;
    #(SAMPLE_STEP / 2.0);
    forever begin
      in_phase = 0.0;
      quadrature = 0.0;
      final_in_phase = 0.0;
      final_quadrature = 0.0;
      ready_throughout = 1'b1;
      for (int n = 0; n < PERIOD_SAMPLES; n++) begin
        phase = 2.0 * PI * F_IF * $realtime * PS;
        in_phase += if_diff * $cos(phase);
        quadrature += if_diff * $sin(phase);
        final_in_phase += if_final * $cos(phase);
        final_quadrature += if_final * $sin(phase);
        if (ready !== 1'b1)
          ready_throughout = 1'b0;
        #(SAMPLE_STEP);
      end
      if (ready_throughout && ready === 1'b1) begin
        amplitude = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / PERIOD_SAMPLES;
        final_amplitude = 2.0 * $sqrt(final_in_phase ** 2 + final_quadrature ** 2) / PERIOD_SAMPLES;
        if_periods++;
        episode_periods++;
        if (final_amplitude <= 0.0) begin
          fail("the settled model gives no IF");
        end else begin
          error_db = (amplitude > 0.0) ? 20.0 * $log10(amplitude / final_amplitude) : -1000.0;
          if (distance(error_db, 0.0) > TOLERANCE_DB) begin
            episode_misses++;
            if (distance(error_db, 0.0) > distance(episode_worst_db, 0.0))
              episode_worst_db = error_db;
          end
        end
      end
    end
  end

  // stimulus
  int expected_precharges = 0;
  int expected_readies = 0;
  int held_readies = 0;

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

  task automatic expect_outputs(input logic [2:0] expected, input string state);
    if ({bias_en, pre, ready} !== expected)
      fail($sformatf("outputs %b where %s should show %b", {bias_en, pre, ready}, state, expected));
  endtask

  // The request rises mid-cycle and is sampled half a clock later, so pre
  // falls 10.5 clocks and ready rises 18.5 clocks after the rise. The given
  // number of clocks later, rst_n is held low for two clocks or en_req drops
  // for one sampled edge, and the sequence must then run again in full.
  task automatic interrupted_request(input int cycles, input logic [2:0] expected, input string state,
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
    expect_outputs(3'b110, "precharge");
    en_req = 1'b0;
    repeat (4) @(posedge clk);
    held_request(200.0, T_CLK / 2.0);

    // dropped for one sampled clock and raised again
    interrupted_request(6, 3'b110, "precharge", 1'b0);
    interrupted_request(14, 3'b100, "settle", 1'b0);
    interrupted_request(22, 3'b101, "ready", 1'b0);

    // rst_n in each state
    after_edge(T_CLK / 2.0);
    expect_outputs(3'b000, "idle");
    rst_n = 1'b0;
    #(2.0 * T_CLK);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    interrupted_request(1, 3'b000, "synchronising", 1'b1);
    interrupted_request(6, 3'b110, "precharge", 1'b1);
    interrupted_request(14, 3'b100, "settle", 1'b1);
    interrupted_request(22, 3'b101, "ready", 1'b1);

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

    $display("if_periods = %0d", if_periods);
    $display("sequences = %0d", expected_readies);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
