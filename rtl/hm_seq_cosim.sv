module hm_seq_cosim (
  input  logic [3:0] din,
  output logic [3:0] dout
);

  hm_seq sequencer (
    .clk    (din[0]),
    .rst_n  (din[1]),
    .en_req (din[2]),
    .iq_req (din[3]),
    .bias_en(dout[0]),
    .pre    (dout[1]),
    .ready  (dout[2]),
    .en_q   (dout[3])
  );

endmodule
