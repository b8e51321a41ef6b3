`timescale 1ps / 1fs

module hm_mixer_rnm #(
  parameter real GM_ETA  = 17.0e-3,  // A/V, current into each quad side per volt at rf_in
  parameter real A3      = 0.0,      // 1/V^2, signed, referred to rf_in
  parameter real QUAD_GAIN = 1.0,    // running quad's IF current over an ideal square wave's
  parameter real QUAD_GAIN_IQ = 1.0, // the same with four 25 % phases, over an ideal three-level wave's
  parameter real R_F     = 1.25e3,   // ohm, TIA transimpedance to the differential output
  parameter real F_POLE  = 55.0e6,   // Hz, TIA's first-order IF pole
  parameter real EN_RTHZ = 0.0,      // V/rtHz at rf_in, one-sided, double-sideband, added noise only
  parameter real T_WAKE  = 600.0e-9, // s, en high to full gain
  parameter real V_CLIP  = 0.0,      // V, differential output swing, 0 for none
  parameter real T_STEP  = 5.0e-12,  // s
  parameter int  SEED    = 1
) (
  input  real  rf,
  input  logic lo_p,
  input  logic lo_n,
  input  logic en,
  input  logic lo_qp,
  input  logic lo_qn,
  input  logic en_q,
  output real  if_diff,
  output real  if_q_diff
);

  localparam real PI = 3.14159265358979;
  localparam real PS = 1.0e-12;

  // per-step constants
  // The added noise enters after the quad as the current that EN_RTHZ gives in
  // both sidebands of the lo fundamental. White noise at rf would also fold from
  // every odd lo harmonic, pi^2/8 times the power that the estimate counts.
  localparam real ALPHA = 1.0 - $exp(-2.0 * PI * F_POLE * T_STEP);
  localparam real SIGMA = GM_ETA * 2.0 * $sqrt(2.0) / PI * EN_RTHZ * $sqrt(1.0 / (2.0 * T_STEP));

  real    i, i_lo, y, quad_gain;
  real    en_time;
  real    lo_sign, lo_area, lo_time;
  integer seed = SEED;

  // The Q path draws its noise from a generator of its own, so that the I
  // output's sequence is the same whether the Q path runs or not.
  real    i_q, y_q;
  real    en_q_time;
  real    lo_q_sign, lo_q_area, lo_q_time;
  integer seed_q = SEED + 1;

  // uniform draw in (0, 1) from the seeded 32-bit generators
  function real uniform();
    return ($itor($random(seed)) + 2147483648.5) / 4294967296.0;
  endfunction

  function real uniform_q();
    return ($itor($random(seed_q)) + 2147483648.5) / 4294967296.0;
  endfunction

  // Box-Muller, one gaussian draw per step and path
  function automatic real box_muller(input real u1, input real u2);
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  function real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return box_muller(u1, u2);
  endfunction

  function real gaussian_q();
    real u1, u2;
    u1 = uniform_q();
    u2 = uniform_q();
    return box_muller(u1, u2);
  endfunction

  // With four phases at 25 % each sign is three-level, +1, 0, -1, 0.
  function automatic real lo_state(input logic positive, input logic negative);
    return (positive && !negative) ? 1.0 : (negative && !positive) ? -1.0 : 0.0;
  endfunction

  // area under the lo sign since the last step
  function void lo_integrate();
    lo_area = lo_area + lo_sign * ($realtime * PS - lo_time);
    lo_time = $realtime * PS;
  endfunction

  function void lo_q_integrate();
    lo_q_area = lo_q_area + lo_q_sign * ($realtime * PS - lo_q_time);
    lo_q_time = $realtime * PS;
  endfunction

  function automatic real clip(input real x);
    if (V_CLIP <= 0.0) return x;
    if (x > V_CLIP) return V_CLIP;
    if (x < -V_CLIP) return -V_CLIP;
    return x;
  endfunction

  initial begin
    y = 0.0;
    if_diff = 0.0;
    en_time = 0.0;
    lo_sign = lo_state(lo_p, lo_n);
    lo_area = 0.0;
    lo_time = 0.0;
    y_q = 0.0;
    if_q_diff = 0.0;
    en_q_time = 0.0;
    lo_q_sign = lo_state(lo_qp, lo_qn);
    lo_q_area = 0.0;
    lo_q_time = 0.0;
  end

  always @(posedge en) en_time = $realtime * PS;

  always @(posedge en_q) en_q_time = $realtime * PS;

  // An lo edge that falls between steps would otherwise move to the next
  // step, and that timing error mixes the tones into spurs at the IM3
  // frequencies some 65 dB below them. The sign is averaged over each step.
  always @(lo_p or lo_n) begin
    lo_integrate();
    lo_sign = lo_state(lo_p, lo_n);
  end

  always @(lo_qp or lo_qn) begin
    lo_q_integrate();
    lo_q_sign = lo_state(lo_qp, lo_qn);
  end

  always #(T_STEP / PS) begin
    // transconductor, cubic referred to the input
    i = GM_ETA * (rf + A3 * rf * rf * rf);

    // quad, commutated by the sign of the lo, and the added noise
    lo_integrate();
    // en_q marks the four-phase lo, whose shorter phases lose less in the edges
    quad_gain = (en_q === 1'b1) ? QUAD_GAIN_IQ : QUAD_GAIN;
    i_lo = quad_gain * (i * lo_area / T_STEP + SIGMA * gaussian());
    lo_area = 0.0;

    // TIA, 2 R_F i through one pole; held at zero until t_wake after en
    if (en === 1'b1 && $realtime * PS - en_time >= T_WAKE) begin
      y = y + ALPHA * (2.0 * R_F * i_lo - y);
      if_diff = clip(y);
    end else begin
      y = 0.0;
      if_diff = 0.0;
    end

    // Q path from the same current, held until t_wake after en and en_q
    if (en_q === 1'b1 && en === 1'b1 && $realtime * PS - en_q_time >= T_WAKE
        && $realtime * PS - en_time >= T_WAKE) begin
      lo_q_integrate();
      i_q = QUAD_GAIN_IQ * (i * lo_q_area / T_STEP + SIGMA * gaussian_q());
      y_q = y_q + ALPHA * (2.0 * R_F * i_q - y_q);
      if_q_diff = clip(y_q);
    end else begin
      lo_q_time = $realtime * PS;
      y_q = 0.0;
      if_q_diff = 0.0;
    end
    lo_q_area = 0.0;
  end

endmodule
