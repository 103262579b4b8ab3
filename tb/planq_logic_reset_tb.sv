// Planq logic reset test

`timescale 1ns/1ps

module planq_logic_reset_tb;

  logic        ref_clk = 1'b0;
  logic        div = 1'b0;
  logic        rst_n;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic [2:0]  band;
  logic [1:0]  preset;
  logic        hold;
  logic [2:0]  icp;
  logic        sel;
  logic [4:0]  p;
  logic        en;
  logic        locked;
  logic        trusted;
  logic        ref_lost;
  logic        cal_fail;

  planq_logic dut (.*);

  // Gather every output bit
  localparam int OUTPUT_BITS = 16 + 3 + 2 + 1 + 3 + 1 + 5 + 1 + 4;
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;

  assign outputs = {reg_rdata, band, preset, hold, icp, sel, p, en,
                    locked, trusted, ref_lost, cal_fail};

  // Run ref at 50 MHz and div at 47 MHz, unrelated
  always #10 ref_clk = ~ref_clk;
  always #10.6 div = ~div;

  integer checks = 0;
  integer count;

  task automatic sample();
    unknown |= mark(outputs);
    checks += 1;
  endtask

  function automatic logic [OUTPUT_BITS-1:0] mark(logic [OUTPUT_BITS-1:0] value);
    logic [OUTPUT_BITS-1:0] bits;
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      bits[i] = (value[i] === 1'bx) || (value[i] === 1'bz);
    end
    return bits;
  endfunction

  initial begin
    // Assert reset from power-up, before any clock edge
    rst_n = 1'b0;
    #1;
    $display("reset test: sampling outputs in reset");
    for (int n = 0; n < 8; n++) begin
      reg_addr = 3'(n);
      #1 sample();
    end
    #200;
    for (int n = 0; n < 8; n++) begin
      reg_addr = 3'(n);
      #1 sample();
    end

    // Release and sample every address for 40 us
    rst_n = 1'b1;
    $display("reset test: reset released at %0d ns, sampling for 40 us", $time);
    repeat (2000) begin
      @(negedge ref_clk);
      reg_addr = reg_addr + 3'd1;
      #1 sample();
    end

    // Reset again while running
    rst_n = 1'b0;
    #3;
    sample();
    #100;
    rst_n = 1'b1;
    repeat (100) begin
      @(negedge ref_clk);
      #1 sample();
    end

    count = $countones(unknown);
    $display("reset test: %0d samples, unknown bits %b", checks, unknown);
    $display("unknown_outputs = %0d", count);
    $display("reset_test_done");
    $finish;
  end

endmodule
