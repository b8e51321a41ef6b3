module hm_seq #(
  parameter int PRE_CYCLES    = 8,
  parameter int SETTLE_CYCLES = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en_req,
  input  logic iq_req,
  output logic bias_en,
  output logic pre,
  output logic ready,
  output logic en_q
);

  localparam int LAST = PRE_CYCLES + SETTLE_CYCLES - 1;
  localparam int COUNT_BITS = $clog2(LAST + 1);

  logic                  req_meta;
  logic                  req_sync;
  logic                  iq_meta;
  logic                  iq_sync;
  logic                  mode;
  logic                  restart;
  logic [COUNT_BITS-1:0] cycles;
  logic [COUNT_BITS-1:0] count;

  // request synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      req_meta <= 1'b0;
      req_sync <= 1'b0;
      iq_meta  <= 1'b0;
      iq_sync  <= 1'b0;
    end else begin
      req_meta <= en_req;
      req_sync <= req_meta;
      iq_meta  <= iq_req;
      iq_sync  <= iq_meta;
    end
  end

  // A change of mode with bias_en high is a new wake-up, in precharge and
  // settling as well as ready, because the amplifier it enables needs a whole
  // precharge and settling time. It reads as count zero in the same cycle, so
  // pre rises and ready falls on the edge that sees it, as on the edge that
  // raises bias_en.
  assign restart = bias_en && (iq_sync != mode);
  assign count   = restart ? '0 : cycles;

  // cycles since bias_en rose or the mode changed, held at LAST
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      cycles <= '0;
    else if (!req_sync || restart)
      cycles <= '0;
    else if (bias_en && count != COUNT_BITS'(LAST))
      cycles <= count + 1'b1;
  end

  // mode and the Q amplifier's enable
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode <= 1'b0;
      en_q <= 1'b0;
    end else begin
      mode <= iq_sync;
      en_q <= req_sync && iq_sync;
    end
  end

  // outputs
  // ready is gated with req_sync rather than bias_en, so it cannot rise once
  // the synchroniser has seen the request fall.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      pre     <= 1'b0;
      ready   <= 1'b0;
    end else begin
      bias_en <= req_sync;
      pre     <= req_sync && (!bias_en || count < COUNT_BITS'(PRE_CYCLES - 1));
      ready   <= req_sync && bias_en && count == COUNT_BITS'(LAST);
    end
  end

endmodule
