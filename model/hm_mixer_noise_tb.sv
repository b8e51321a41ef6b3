`timescale 1ps / 1fs

module hm_mixer_noise_tb #(
  parameter real GM_ETA      = 17.0e-3,
  parameter real A3          = 0.0,
  parameter real QUAD_GAIN   = 1.0,
  parameter real R_F         = 1.25e3,
  parameter real F_POLE      = 55.0e6,
  parameter real EN_RTHZ     = 0.0,
  parameter real T_WAKE      = 0.0,
  parameter real V_CLIP      = 0.0,
  parameter real T_STEP      = 50.0e-12,
  parameter int  SEED        = 1,
  parameter real F_LO        = 905.0e6,
  parameter real F_RF        = 915.0e6,
  parameter real V_RF        = 3.1623e-3,  // V, pin amplitude of the tone
  parameter real SOURCE_RTHZ = 0.0,        // V/rtHz at rf_in, one-sided
  parameter int  SOURCE_SEED = 2,
  parameter real T_EN        = 10.0e-9,
  parameter real T_START     = 200.0e-9,
  parameter real T_SAMPLE    = 6.25e-9,
  parameter int  SAMPLES     = 8192
);

  localparam real PI = 3.14159265358979;
  localparam real PS = 1.0e-12;
  localparam int  STEPS = $rtoi(T_SAMPLE / T_STEP + 0.5);

  real    rf;
  logic   lo_p, lo_n, en;
  logic   lo_qp = 1'b0, lo_qn = 1'b0, en_q = 1'b0;
  real    if_diff, if_q_diff;
  real    t, sum;
  integer out, count, written;
  integer half = 0;
  integer seed = SOURCE_SEED;
  string  path;

  // fourth-order butterworth low-pass as two biquads
  real    gain_a, a1_a, a2_a, gain_b, a1_b, a2_b;
  real    x1_a = 0.0, x2_a = 0.0, y1_a = 0.0, y2_a = 0.0;
  real    x1_b = 0.0, x2_b = 0.0, y1_b = 0.0, y2_b = 0.0;
  real    sigma, x, y;

  hm_mixer_rnm #(
    .GM_ETA(GM_ETA), .A3(A3), .QUAD_GAIN(QUAD_GAIN), .R_F(R_F), .F_POLE(F_POLE), .EN_RTHZ(EN_RTHZ),
    .T_WAKE(T_WAKE), .V_CLIP(V_CLIP), .T_STEP(T_STEP), .SEED(SEED)
  ) dut (
    .rf(rf), .lo_p(lo_p), .lo_n(lo_n), .en(en), .lo_qp(lo_qp), .lo_qn(lo_qn), .en_q(en_q),
    .if_diff(if_diff), .if_q_diff(if_q_diff)
  );

  function real uniform();
    return ($itor($random(seed)) + 2147483648.5) / 4294967296.0;
  endfunction

  function real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  task automatic section(input real warp, input real q, output real gain, output real a1, output real a2);
    real norm;
    norm = 1.0 + warp / q + warp * warp;
    gain = warp * warp / norm;
    a1 = 2.0 * (warp * warp - 1.0) / norm;
    a2 = (1.0 - warp / q + warp * warp) / norm;
  endtask

  // The source noise stops at twice the lo, below the sidebands of its third
  // harmonic, because the double-sideband estimate leaves harmonic folding out.
  initial begin
    real warp;
    warp = $tan(PI * 2.0 * F_LO * T_STEP);
    section(warp, 1.0 / (2.0 * $cos(PI / 8.0)), gain_a, a1_a, a2_a);
    section(warp, 1.0 / (2.0 * $cos(3.0 * PI / 8.0)), gain_b, a1_b, a2_b);
    sigma = SOURCE_RTHZ * $sqrt(1.0 / (2.0 * T_STEP));
  end

  initial begin
    lo_p = 1'b1;
    lo_n = 1'b0;
    forever begin
      half = half + 1;
      #(half / (2.0 * F_LO) / PS - $realtime);
      lo_p = !lo_p;
      lo_n = !lo_p;
    end
  end

  initial begin
    en = 1'b0;
    #(T_EN / PS) en = 1'b1;
  end

  // The rf moves half a step away from the model's steps, and the output is
  // read at the same times. Each sample written is the mean of the steps over
  // T_SAMPLE, so the noise above the sample rate does not alias into the IF.
  initial begin
    if (!$value$plusargs("out=%s", path)) path = "hm_mixer_noise.txt";
    if ($abs(STEPS * T_STEP - T_SAMPLE) > 1.0e-6 * T_SAMPLE) begin
      $display("error: T_SAMPLE %g s is no whole number of steps of %g s", T_SAMPLE, T_STEP);
      $finish;
    end
    out = $fopen(path, "w");
    if (out == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end
    rf = 0.0;
    sum = 0.0;
    count = 0;
    written = 0;
    #(T_STEP / 2.0 / PS);
    while (written < SAMPLES) begin
      t = $realtime * PS;

      // source noise through the low-pass
      x = sigma * gaussian();
      y = gain_a * (x + 2.0 * x1_a + x2_a) - a1_a * y1_a - a2_a * y2_a;
      x2_a = x1_a;
      x1_a = x;
      y2_a = y1_a;
      y1_a = y;
      x = y;
      y = gain_b * (x + 2.0 * x1_b + x2_b) - a1_b * y1_b - a2_b * y2_b;
      x2_b = x1_b;
      x1_b = x;
      y2_b = y1_b;
      y1_b = y;
      rf = V_RF * $cos(2.0 * PI * F_RF * t) + y;

      if (t >= T_START) begin
        sum = sum + if_diff;
        count = count + 1;
        if (count == STEPS) begin
          $fdisplay(out, "%.9e %.9e", T_START + written * T_SAMPLE, sum / STEPS);
          sum = 0.0;
          count = 0;
          written = written + 1;
        end
      end
      #(T_STEP / PS);
    end
    $fclose(out);
    $finish;
  end

endmodule
