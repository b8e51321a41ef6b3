`timescale 1ps / 1fs

module hm_mixer_tone_tb #(
  parameter int  IQ     = 0,
  parameter real T_STOP = 50.0e-9
);

  integer out;
  string  path;

  initial begin
    if (!$value$plusargs("out=%s", path)) path = "hm_mixer_tone.txt";
    out = $fopen(path, "w");
    for (int n = 0; n < 10; n++)
      $fdisplay(out, "%.9e %.9e", n * 1.0e-9, 0.0);
    $fclose(out);
    $finish;
  end

endmodule
