module hm_seq_cosim (
  input  logic [2:0] din,
  output logic [2:0] dout
);

  hm_seq sequencer (
    .clk    (din[0]),
    .rst_n  (din[1]),
    .en_req (din[2]),
    .bias_en(dout[0]),
    .pre    (dout[1]),
    .ready  (dout[2])
  );

endmodule
