module hm_seq #(
  parameter int PRE_CYCLES    = 8,
  parameter int SETTLE_CYCLES = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en_req,
  output logic bias_en,
  output logic pre,
  output logic ready
);

  localparam int LAST = PRE_CYCLES + SETTLE_CYCLES - 1;
  localparam int COUNT_BITS = $clog2(LAST + 1);

  logic                  req_meta;
  logic                  req_sync;
  logic [COUNT_BITS-1:0] count;

  // request synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      req_meta <= 1'b0;
      req_sync <= 1'b0;
    end else begin
      req_meta <= en_req;
      req_sync <= req_meta;
    end
  end

  // cycles since bias_en rose, held at LAST
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= '0;
    else if (!req_sync)
      count <= '0;
    else if (bias_en && count != COUNT_BITS'(LAST))
      count <= count + 1'b1;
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
