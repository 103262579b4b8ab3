// Loss-of-reference detector

module ref_monitor #(
  parameter int SILENT_LIMIT = 5
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic div_clk,
  input  logic div_rst_n,
  input  logic clear,
  output logic ref_lost
);

  // Count reference edges in three-bit Gray code. A single toggle sampled by a
  // divided clock near 25 MHz aliases into long runs of unchanged samples during
  // the band search, while three Gray bits change at every div edge down to 6.25 MHz.
  logic [2:0] count;
  logic [2:0] gray;
  logic [2:0] count_next;

  assign count_next = count + 3'd1;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

  // Synchronise into div
  logic [2:0] gray_div;
  logic [2:0] gray_seen;
  logic       clear_div;
  logic [2:0] silent;

  bit_sync #(.WIDTH(3)) gray_sync (
    .clk(div_clk), .rst_n(div_rst_n), .d(gray), .q(gray_div)
  );

  bit_sync clear_sync (
    .clk(div_clk), .rst_n(div_rst_n), .d(clear), .q(clear_div)
  );

  // Latch ref_lost after SILENT_LIMIT div cycles with no change. With the two
  // synchroniser stages this is within eight div cycles of the first missing
  // reference edge. Only the ref domain clears it, once edges have returned.
  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      gray_seen <= '0;
      silent    <= '0;
      ref_lost  <= 1'b0;
    end else begin
      gray_seen <= gray_div;
      if (gray_div != gray_seen) begin
        silent <= '0;
      end else if (silent != 3'(SILENT_LIMIT)) begin
        silent <= silent + 3'd1;
      end

      if (gray_div == gray_seen && silent == 3'(SILENT_LIMIT - 1)) begin
        ref_lost <= 1'b1;
      end else if (clear_div && silent == '0) begin
        ref_lost <= 1'b0;
      end
    end
  end

endmodule
