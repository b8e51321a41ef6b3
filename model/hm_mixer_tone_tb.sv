`timescale 1ps / 1fs

module hm_mixer_tone_tb #(
  parameter real GM_ETA   = 17.0e-3,
  parameter real A3       = 0.0,
  parameter real QUAD_GAIN = 1.0,
  parameter real QUAD_GAIN_IQ = 1.0,
  parameter real R_F      = 1.25e3,
  parameter real F_POLE   = 55.0e6,
  parameter real EN_RTHZ  = 0.0,
  parameter real T_WAKE   = 600.0e-9,
  parameter real V_CLIP   = 0.0,
  parameter real T_STEP   = 5.0e-12,
  parameter int  SEED     = 1,
  parameter real F_LO     = 905.0e6,
  parameter real F_1      = 915.0e6,
  parameter real V_1      = 3.1623e-3,  // V, pin amplitude
  parameter real F_2      = 916.0e6,
  parameter real V_2      = 0.0,
  parameter real T_EN     = 10.0e-9,
  parameter real T_STOP   = 2.0e-6,
  parameter real T_SAMPLE = 100.0e-12,
  parameter int  IQ       = 0           // four lo phases at 25 %, both paths on, Q written too
);

  localparam real PI = 3.14159265358979;
  localparam real PS = 1.0e-12;

  real  rf;
  logic lo_p, lo_n, en;
  logic lo_qp, lo_qn, en_q;
  real  if_diff, if_q_diff;
  real  t;
  integer out;
  integer half = 0;
  integer quarter = 0;
  string path;

  hm_mixer_rnm #(
    .GM_ETA(GM_ETA), .A3(A3), .QUAD_GAIN(QUAD_GAIN), .QUAD_GAIN_IQ(QUAD_GAIN_IQ), .R_F(R_F), .F_POLE(F_POLE), .EN_RTHZ(EN_RTHZ),
    .T_WAKE(T_WAKE), .V_CLIP(V_CLIP), .T_STEP(T_STEP), .SEED(SEED)
  ) dut (
    .rf(rf), .lo_p(lo_p), .lo_n(lo_n), .en(en), .lo_qp(lo_qp), .lo_qn(lo_qn), .en_q(en_q),
    .if_diff(if_diff), .if_q_diff(if_q_diff)
  );

  // The rf moves half a step away from the model's own steps, so the model
  // never samples it in the same time slot as it changes.
  initial begin
    rf = 0.0;
    #(T_STEP / 2.0 / PS);
    forever begin
      t = $realtime * PS;
      rf = V_1 * $cos(2.0 * PI * F_1 * t) + V_2 * $cos(2.0 * PI * F_2 * t);
      #(T_STEP / PS);
    end
  end

  // lo edges from absolute time, so rounding to the time precision never accumulates
  initial begin
    lo_p = 1'b1;
    lo_n = 1'b0;
    lo_qp = 1'b0;
    lo_qn = 1'b0;
    if (IQ == 0) begin
      forever begin
        half = half + 1;
        #(half / (2.0 * F_LO) / PS - $realtime);
        lo_p = !lo_p;
        lo_n = !lo_p;
      end
    end else begin
      // lo_p, lo_qp, lo_n, lo_qn high in turn for a quarter period each
      forever begin
        quarter = quarter + 1;
        #(quarter / (4.0 * F_LO) / PS - $realtime);
        lo_p = (quarter % 4 == 0);
        lo_qp = (quarter % 4 == 1);
        lo_n = (quarter % 4 == 2);
        lo_qn = (quarter % 4 == 3);
      end
    end
  end

  initial begin
    en = 1'b0;
    en_q = 1'b0;
    #(T_EN / PS) en = 1'b1;
    en_q = (IQ != 0);
  end

  // samples a quarter step after the model's
  initial begin
    if (!$value$plusargs("out=%s", path)) path = "hm_mixer_tone.txt";
    out = $fopen(path, "w");
    if (out == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end
    #(T_STEP / 4.0 / PS);
    while ($realtime * PS < T_STOP + T_SAMPLE) begin
      if (IQ == 0)
        $fdisplay(out, "%.9e %.9e", $realtime * PS, if_diff);
      else
        $fdisplay(out, "%.9e %.9e %.9e", $realtime * PS, if_diff, if_q_diff);
      #(T_SAMPLE / PS);
    end
    $fclose(out);
    $finish;
  end

endmodule
