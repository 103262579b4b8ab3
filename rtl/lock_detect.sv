// Lock detector

module lock_detect #(
  parameter logic [11:0] TARGET     = 12'd256,
  parameter logic [11:0] LOCK_SPAN  = 12'd2,
  parameter logic [11:0] LOSS_SPAN  = 12'd8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        count_valid,
  input  logic [11:0] count,
  output logic        locked,
  output logic        lost
);

  logic [11:0] error;
  logic        good;

  assign error = (count > TARGET) ? count - TARGET : TARGET - count;

  // Require two good windows in a row to lock, and one bad window to lose it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked <= 1'b0;
      lost   <= 1'b0;
      good   <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (clear) begin
        locked <= 1'b0;
        good   <= 1'b0;
      end else if (count_valid) begin
        if (!locked) begin
          good <= (error <= LOCK_SPAN);
          if (good && error <= LOCK_SPAN) begin
            locked <= 1'b1;
          end
        end else if (error > LOSS_SPAN) begin
          locked <= 1'b0;
          lost   <= 1'b1;
          good   <= 1'b0;
        end
      end
    end
  end

endmodule
