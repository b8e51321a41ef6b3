`timescale 1ns / 1ps

module hm_seq_reset_tb;

  localparam real T_CLK         = 50.0;
  localparam real SAMPLE_STEP   = 5.0;
  localparam int  RESET_CYCLES  = 4;
  localparam int  RELEASED_CYCLES = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en_low = 1'b0;
  logic en_unknown = 1'bx;
  logic [3:0] outputs_low, outputs_unknown;

  always #(T_CLK / 2.0) clk = ~clk;

  hm_seq request_low (
    .clk    (clk),
    .rst_n  (rst_n),
    .en_req (en_low),
    .iq_req (en_low),
    .bias_en(outputs_low[0]),
    .pre    (outputs_low[1]),
    .ready  (outputs_low[2]),
    .en_q   (outputs_low[3])
  );

  hm_seq request_unknown (
    .clk    (clk),
    .rst_n  (rst_n),
    .en_req (en_unknown),
    .iq_req (en_unknown),
    .bias_en(outputs_unknown[0]),
    .pre    (outputs_unknown[1]),
    .ready  (outputs_unknown[2]),
    .en_q   (outputs_unknown[3])
  );

  int unknown_outputs = 0;
  int samples = 0;

  task automatic count_unknown(input logic [3:0] outputs);
    for (int i = 0; i < 4; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_outputs++;
    samples += 4;
  endtask

  // Samples run from just after rst_n falls to tens of clocks after release.
  // The unknown request and mode are driven low a clock before release,
  // because an unknown input sampled after reset is rightly unknown at the
  // outputs.
  initial begin
    repeat (3) @(posedge clk);
    #(T_CLK / 2.0 - 5.0);
    rst_n = 1'b0;
    #1;
    fork
      begin
        repeat (RESET_CYCLES - 1) @(posedge clk);
        #(T_CLK / 2.0 - 5.0);
        en_unknown = 1'b0;
        #(T_CLK);
        rst_n = 1'b1;
      end
      begin
        repeat (int'((RESET_CYCLES + RELEASED_CYCLES) * T_CLK / SAMPLE_STEP)) begin
          count_unknown(outputs_low);
          count_unknown(outputs_unknown);
          #(SAMPLE_STEP);
        end
      end
    join

    if (rst_n !== 1'b1) begin
      $display("error: rst_n was never released");
      $finish;
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
