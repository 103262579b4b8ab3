// Divided-edge monitor

module monitor #(
  parameter int WINDOW = 256
) (
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        div_clk,
  input  logic        div_rst_n,
  input  logic        restart,
  output logic        count_valid,
  output logic [11:0] count
);

  localparam logic START = 1'b0;
  localparam logic STOP  = 1'b1;

  // Handshake
  logic request;
  logic acknowledge;

  // Div side
  logic [11:0] edges;
  logic [11:0] snapshot;
  logic        request_div;
  logic        request_seen;

  bit_sync request_sync (
    .clk(div_clk), .rst_n(div_rst_n), .d(request), .q(request_div)
  );

  // Snapshot the free-running count on each request toggle
  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      edges        <= '0;
      snapshot     <= '0;
      request_seen <= 1'b0;
      acknowledge  <= 1'b0;
    end else begin
      edges        <= edges + 12'd1;
      request_seen <= request_div;
      if (request_div != request_seen) begin
        snapshot    <= edges;
        acknowledge <= request_div;
      end
    end
  end

  // Ref side
  logic       acknowledge_ref;
  logic       acknowledge_seen;
  logic       pending;
  logic       kind;
  logic       need_start;
  logic [7:0] window;
  logic [11:0] previous;

  bit_sync acknowledge_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(acknowledge), .q(acknowledge_ref)
  );

  assign pending = (request != acknowledge_seen);

  // Run back-to-back windows of WINDOW reference cycles. A restart, or a window
  // that ends with its request still unanswered because div has stopped, turns
  // the request in flight into a start so that no stale count is reported.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      request          <= 1'b0;
      acknowledge_seen <= 1'b0;
      kind             <= START;
      need_start       <= 1'b1;
      window           <= '0;
      previous         <= '0;
      count            <= '0;
      count_valid      <= 1'b0;
    end else begin
      count_valid <= 1'b0;

      // Take the answered snapshot
      if (acknowledge_ref != acknowledge_seen) begin
        acknowledge_seen <= acknowledge_ref;
        previous         <= snapshot;
        if (kind == STOP && !restart) begin
          count       <= snapshot - previous;
          count_valid <= 1'b1;
        end
      end

      // Start, stop or restart the window
      if (restart) begin
        kind       <= START;
        need_start <= 1'b1;
        window     <= '0;
      end else if (need_start) begin
        if (!pending) begin
          request    <= ~request;
          kind       <= START;
          need_start <= 1'b0;
          window     <= '0;
        end
      end else if (window == 8'(WINDOW - 1)) begin
        window <= '0;
        if (!pending) begin
          request <= ~request;
          kind    <= STOP;
        end else begin
          count       <= '0;
          count_valid <= 1'b1;
          kind        <= START;
          need_start  <= 1'b1;
        end
      end else begin
        window <= window + 8'd1;
      end
    end
  end

endmodule
